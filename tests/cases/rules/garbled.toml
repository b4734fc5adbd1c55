# rule table with a broken line
"Act.a" = 0.15
"Act.b" = 0.21
"Gat.a = 0.13
