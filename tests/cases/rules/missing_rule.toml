# rule table without Cnt.a
#
# One rule a line: the rule name exactly as the kit's DRC deck outputs it,
# in double quotes, then its value in um (area rules in um2). Keys sit at the
# top level, with no [table] headers, so that lines can be appended anywhere.
# A generator that needs more rules appends them at the end under a comment
# line naming the generator. tests/test_rules.py compares every value with
# the kit's rule values and every name with the deck's outputs.
#
#   "Gat.a" = 0.13          # GatPoly width

# Activ
"Act.a" = 0.15              # width
"Act.b" = 0.21              # space or notch
"Act.c" = 0.23              # drain/source extension past GatPoly
"Act.d" = 0.122             # area, um2

# GatPoly
"Gat.a" = 0.13              # width
"Gat.a1" = 0.13             # 1.2 V nFET channel length
"Gat.a2" = 0.13             # 1.2 V pFET channel length
"Gat.b" = 0.18              # space or notch
"Gat.c" = 0.18              # end cap over Activ
"Gat.d" = 0.07              # space to Activ
"Gat.e" = 0.09              # area, um2

# Cont
"Cnt.b" = 0.18              # space
"Cnt.c" = 0.07              # Activ enclosure
"Cnt.d" = 0.07              # GatPoly enclosure
"Cnt.e" = 0.14              # Cont on GatPoly to Activ
"Cnt.f" = 0.11              # Cont on Activ to GatPoly
"Cnt.g1" = 0.09             # pSD space to Cont on nSD-Activ
"Cnt.g2" = 0.09             # pSD overlap of Cont on pSD-Activ

# pSD
"pSD.a" = 0.31              # width
"pSD.b" = 0.31              # space or notch
"pSD.c" = 0.18              # enclosure of P+Activ in NWell
"pSD.c1" = 0.03             # enclosure of P+Activ in PWell
"pSD.d" = 0.18              # space to N+Activ in PWell
"pSD.d1" = 0.03             # space to N+Activ in NWell
"pSD.i" = 0.30              # enclosure of pFET gate
"pSD.j" = 0.30              # space to nFET gate
"pSD.k" = 0.25              # area, um2

# NWell
"NW.a" = 0.62               # width
"NW.b" = 0.62               # space or notch
"NW.c" = 0.31               # enclosure of P+Activ
"NW.d" = 0.31               # space to N+Activ
"NW.e" = 0.24               # enclosure of NWell tie
"NW.f" = 0.24               # space to substrate tie

# Metal1
"M1.a" = 0.16               # width
"M1.b" = 0.18               # space or notch
"M1.c" = 0.00               # enclosure of Cont
"M1.c1" = 0.05              # end cap enclosure of Cont
"M1.d" = 0.09               # area, um2
"M1.e" = 0.22               # space next to a line over 0.3 um wide, run over 1 um

# Via1
"V1.a" = 0.19               # width, exact
"V1.b" = 0.22               # space
"V1.c" = 0.01               # Metal1 enclosure
"V1.c1" = 0.05              # Metal1 end cap enclosure

# Metal2
"M2.a" = 0.20               # width
"M2.b" = 0.21               # space or notch
"M2.c" = 0.005              # enclosure of Via1
"M2.c1" = 0.05              # end cap enclosure of Via1
"M2.d" = 0.144              # area, um2
"M2.e" = 0.24               # space next to a line over 0.39 um wide, run over 1 um

# Via2
"V2.a" = 0.19               # width, exact
"V2.b" = 0.22               # space
"V2.c" = 0.005              # Metal2 enclosure
"V2.c1" = 0.05              # Metal2 end cap enclosure

# Metal3
"M3.a" = 0.20               # width
"M3.b" = 0.21               # space or notch
"M3.c" = 0.005              # enclosure of Via2
"M3.c1" = 0.05              # end cap enclosure of Via2
"M3.d" = 0.144              # area, um2
"M3.e" = 0.24               # space next to a line over 0.39 um wide, run over 1 um
