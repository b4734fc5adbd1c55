[library
levels = 
