* no cmim_core model here
.subckt cap_cmim PLUS MINUS
.ends cap_cmim
