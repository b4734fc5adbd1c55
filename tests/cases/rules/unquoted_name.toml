# rule table with a dotted key left unquoted
Act.a = 0.15
