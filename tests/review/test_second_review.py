"""Cases of the second review of the plan, where the kit alone can show them."""

import pytest

from stagesizer import spice

VBE_DECK = """V_BE of one diode-connected npn13G2 carrying 0.5 mA, at -40 C and 125 C
.lib cornerHBT.lib hbt_typ
I1 0 b 0.5m
X1 b b 0 0 npn13G2 Nx=1
.control
option temp = -40
op
let vbe_cold = v(b)
echo "vbe_cold = $&vbe_cold"
option temp = 125
op
let vbe_hot = v(b)
echo "vbe_hot = $&vbe_hot"
.endc
.end
"""


def test_vbe_falls_from_cold_to_hot_at_the_same_current(tmp_path):
    # Case 1: V_OUT follows V_X, which holds V_BE2, so OUT falls and V_CE4 grows as the block heats at
    # one supply. The fall is 0.14 V at 0.5 mA here, smaller than the 0.2 V the case assumed.
    figures = spice.run(spice.Deck("vbe", VBE_DECK), tmp_path).figures
    fall = figures["vbe_cold"] - figures["vbe_hot"]
    assert 0.10 < fall < 0.20
    assert figures["vbe_hot"] == pytest.approx(0.759, abs=0.01)
