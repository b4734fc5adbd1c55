# rule table with a rule the deck does not output
"Act.a" = 0.15
"Gat.z" = 0.13
