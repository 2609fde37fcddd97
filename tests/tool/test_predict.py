import math

import pytest

from stagesizer import predict

FOUR_KT_27C = 4 * 1.380649e-23 * 300.15


def test_two_real_poles_at_5_8_and_3_5_ghz_give_2_77_ghz():
    # (1 + u / 5.8^2)(1 + u / 3.5^2) = 2 in u = (f / GHz)^2 gives u = 7.691 and f = 2.773 GHz
    response = lambda f: 1 / ((1 + 1j * f / 5.8e9) * (1 + 1j * f / 3.5e9))
    assert predict.bandwidth_hz(response) == pytest.approx(2.773e9, rel=1e-3)
    assert predict.peaking_db(response) == 0.0


def test_a_1_kohm_resistor_integrated_to_3_5_ghz_is_241_na():
    noise = predict.integrated_noise_a(lambda f: FOUR_KT_27C / 1e3, 3.5e9)
    assert noise == pytest.approx(240.8e-9, rel=1e-3)
    # stopping at 3.16 GHz, where a dec 20 sweep ends, would read 229 nA
    assert predict.integrated_noise_a(lambda f: FOUR_KT_27C / 1e3, 3.162e9) == pytest.approx(228.9e-9, rel=1e-3)


@pytest.mark.parametrize("quality, peak_db", [(1.0, 20 * math.log10(1 / math.sqrt(0.75))), (2.0, 20 * math.log10(2 / math.sqrt(1 - 1 / 16))),
                                              (0.5, 0.0)])
def test_peaking_of_a_two_pole_response_with_known_q(quality, peak_db):
    f0 = 3e9
    response = lambda f: 1 / (1 + 1j * f / (quality * f0) - (f / f0) ** 2)
    assert predict.peaking_db(response) == pytest.approx(peak_db, abs=2e-3)


def test_responses_that_cannot_be_read_fail():
    with pytest.raises(predict.PredictError, match="within 3 dB"):
        predict.bandwidth_hz(lambda f: 1.0)
    with pytest.raises(predict.PredictError, match="zero"):
        predict.peaking_db(lambda f: 0.0)
    with pytest.raises(predict.PredictError):
        predict.integrated_noise_a(lambda f: 1e-24, 350.0)
    with pytest.raises(predict.PredictError):
        predict.integrated_noise_a(lambda f: math.nan, 1e9)


def example():
    q = lambda g_m, beta=500.0: predict.Device(g_m_s=g_m, g_pi_s=g_m / beta, c_pi_f=20e-15, c_mu_f=3e-15, c_cs_f=5e-15)
    return predict.Cascade(c_pd_f=0.3e-12, r_s_ohm=800.0, q1=q(0.019), r_l1_ohm=6e3, r_f_ohm=2e3, q2=q(0.012),
                           r_e2_ohm=150.0, c_peak_f=0.0, q3=q(0.012), r_l2_ohm=1.1e3, q4=q(0.06))


def test_low_frequency_transimpedance_against_a_hand_calculation():
    cascade = example()
    # share of the input current that Q1 carries, the gain of Q2 into R_L2, the follower into 50 ohm,
    # and shunt feedback at X: Z_T = share (A A_f) / (1 / R_L1 + (1 + A A_f) / R_F)
    q1, q2, q4 = cascade.q1, cascade.q2, cascade.q4
    share = q1.g_m_s / (q1.g_m_s + q1.g_pi_s + 1 / cascade.r_s_ohm)
    alpha3 = cascade.q3.g_m_s / (cascade.q3.g_m_s + cascade.q3.g_pi_s)
    gain = alpha3 * cascade.r_l2_ohm * q2.g_m_s / (1 + (q2.g_m_s + q2.g_pi_s) * cascade.r_e2_ohm)
    follower = q4.g_m_s * 50 / (1 + (q4.g_m_s + q4.g_pi_s) * 50)
    loop = gain * follower
    hand = share * loop / (1 / cascade.r_l1_ohm + (1 + loop) / cascade.r_f_ohm)
    z = predict.transimpedance(cascade, [1e6])[0]
    assert abs(z) == pytest.approx(hand, rel=0.03)
    # the stage inverts: current into IN lowers OUT
    assert z.real < 0


def test_peaking_capacitor_widens_the_band():
    plain = example()
    peaked = example()
    peaked.c_peak_f = 0.3e-12
    assert predict.bandwidth_hz(predict.cascade_response(peaked)) > predict.bandwidth_hz(predict.cascade_response(plain))


def test_a_chain_of_segments_without_link_capacitance_is_the_resistor_itself():
    plain, chained = example(), example()
    chained.chains = {"r_f": (2, 0.0), "r_s": (4, 0.0)}
    frequencies = [1e6, 1e9, 5e9]
    assert predict.transimpedance(chained, frequencies) == pytest.approx(predict.transimpedance(plain, frequencies))
    # the segments' noise adds up to the resistor's
    for name in ("r_f", "r_s"):
        assert predict.noise_density_parts(chained, [1e6])[name] == pytest.approx(
            predict.noise_density_parts(plain, [1e6])[name], rel=1e-9)


def test_capacitance_on_the_link_of_r_f_delays_the_feedback_and_raises_the_peaking():
    plain, chained = example(), example()
    chained.chains = {"r_f": (2, 20e-15)}
    assert predict.peaking_db(predict.cascade_response(chained)) > predict.peaking_db(predict.cascade_response(plain))
    assert "r_f.1" in predict.index(chained)


def test_a_chain_of_an_unknown_resistor_or_count_is_refused():
    cascade = example()
    cascade.chains = {"r_x": (2, 1e-15)}
    with pytest.raises(predict.PredictError, match="no resistor 'r_x'"):
        predict.transimpedance(cascade, [1e6])
    cascade.chains = {"r_f": (0, 1e-15)}
    with pytest.raises(predict.PredictError, match="r_f in 0 segments"):
        predict.transimpedance(cascade, [1e6])
