[current]
"dummy" = 0.0
"tia_core:Q2.E" = "1.020e-03"
