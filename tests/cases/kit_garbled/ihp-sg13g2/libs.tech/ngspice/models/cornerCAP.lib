.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ
