* a corner library cut short and with an unreadable sheet resistance
.LIB res_typ
  .param rsh_rppd  = two-hundred-sixty
.ENDL res_typ
.LIB res_bcs
  .param rsh_rhigh = 1020
