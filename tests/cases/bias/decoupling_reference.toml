# The decoupling capacitors of tia_bias as drawn at commit 80b61d1, the reference of the decoupling study
# (tests/bias/decoupling_study.py): every unit a square cap_cmim, top plate (plus) first.
[CB1]
plus = "VB1"
minus = "VSS"
units = 4
side_um = 39.975

[CPF]
plus = "PGF"
minus = "VDD"
units = 4
side_um = 39.975

[CB3]
plus = "VB3"
minus = "VSS"
units = 1
side_um = 40.0

[CTG]
plus = "VTG"
minus = "VSS"
units = 1
side_um = 40.0

# The rungs the study chose (.venv/bin/python -m tests.bias.decoupling_study, on the working tree at c5e14da
# with its start-up step, which raised CPF from a sixty-fourth to a half for the vce_startup row), as multiples
# of the reference above; the schematic draws them and tests/bias holds it to them.
[chosen]
CB1 = 0.5
CPF = 0.5
CB3 = 1.0
CTG = 0.125
