# rule table with a value that is not a length
"Act.a" = "0.15um"
