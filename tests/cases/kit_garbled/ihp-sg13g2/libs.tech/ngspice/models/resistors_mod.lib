* a resistor model file whose rppd lacks its head resistance
.subckt rppd 1 2 bn
.param w=0.5e-6 weff=w+0.006e-6
.ends rppd
