import math

import pytest

from mdac.noise_sum import (BenchOutputError, device_noise, extracted_groups, group_shares, sampled_noise,
                            total_noise)


def test_sampled_term_known_answer():
    # 1.05 pF units at cap low, 0.3 pF of parasitic, 85 C; the closed form gives 110.04 uV
    assert sampled_noise(1.05e-12, 0.3e-12, 358.15) * 1e6 == pytest.approx(109.9, abs=0.2)


def test_parasitic_raises_the_sampled_term():
    plain = sampled_noise(1.2e-12, 0.0, 300.0)
    loaded = sampled_noise(1.2e-12, 0.1e-12, 300.0)
    assert plain * 1e6 == pytest.approx(83.1, abs=0.1)
    assert loaded / plain == pytest.approx(math.sqrt(1.3 / 1.2), rel=1e-9)


def test_amplifier_is_referred_by_the_stage_gain():
    total, sampled, amplifier = total_noise(1.2e-12, 0.1e-12, 358.15, 260e-6)
    assert amplifier == pytest.approx(65e-6)
    assert total == pytest.approx(math.sqrt(sampled**2 + amplifier**2))


@pytest.mark.parametrize("args", [(0.0, 0.1e-12, 300.0), (1e-12, -1e-15, 300.0), (1e-12, 0.0, 0.0)])
def test_nonsense_inputs_fail(args):
    with pytest.raises(BenchOutputError):
        sampled_noise(*args)


def test_negative_output_noise_fails():
    with pytest.raises(BenchOutputError):
        total_noise(1.2e-12, 0.1e-12, 300.0, -1e-6)


LISTING = """inoise_total = 5.0e+06
onoise_total = 5.0e-04
onoise_total.m.xstage.xcore.xota.xinp1.msky130_fd_pr__nfet_01v8_lvt = 3.0e-04
onoise_total.m.xstage.xcore.xota.xinp1.msky130_fd_pr__nfet_01v8_lvt.id = 2.9e-04
onoise_total.m.xstage.xcore.xota.xinp1.msky130_fd_pr__nfet_01v8_lvt.1overf = 0.7e-04
onoise_total.m.xstage.xcore.xota.xsrcn12.msky130_fd_pr__pfet_01v8 = 4.0e-04
onoise_total.m.xstage.xnextp.xmn.msky130_fd_pr__nfet_01v8 = 0.0
"""


def test_device_noise_keeps_device_totals_only():
    devices = device_noise(LISTING)
    assert sorted(devices) == ["m.xstage.xcore.xota.xinp1.msky130_fd_pr__nfet_01v8_lvt",
                               "m.xstage.xcore.xota.xsrcn12.msky130_fd_pr__pfet_01v8",
                               "m.xstage.xnextp.xmn.msky130_fd_pr__nfet_01v8"]


def test_group_shares_are_power_shares():
    # 0.3 and 0.4 mV make a 0.5 mV total: 36% and 64% of the power, not 43% and 57%
    shares = group_shares(device_noise(LISTING), 5.0e-4)
    assert shares["input_pair"] == pytest.approx(36.0)
    assert shares["folding_sources"] == pytest.approx(64.0)
    assert shares["next_stage"] == pytest.approx(0.0)
    assert sum(shares.values()) == pytest.approx(100.0)


def test_unknown_devices_land_in_other():
    shares = group_shares({"m.xstage.xcore.xota.xrsrc3.msky130_fd_pr__pfet_01v8": 1e-4}, 2e-4)
    assert shares["other"] == pytest.approx(25.0)
    assert shares["folding_sources"] == 0.0


@pytest.mark.parametrize("text", ["", "onoise_total.m.x1.mfet = nan-ish\n", "onoise_total.m.x1.mfet = -1e-6\n"])
def test_garbled_listing_fails(text):
    with pytest.raises(BenchOutputError):
        device_noise(text)


EXTRACTED = """.subckt core vdd vss inp inn outp outn cmc vbn vbp vbnc vbpc tg
X0 xota_foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2
X1 vdd vbp xota_foldp vdd sky130_fd_pr__pfet_01v8 w=24 l=2
X2 xota_foldn inp xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5
X3 outp vbnc xota_nsp vss sky130_fd_pr__nfet_01v8 w=16 l=2
X4 xota_nsn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
X5 xota_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2
X6 xtrim_xa_n1 tg sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.45
X7 xcmfb_rtp phi1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X8 xota_rf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2
X9 outn vbpc xota_foldn vdd sky130_fd_pr__pfet_01v8 w=27 l=1.5
X10 outp outn xcmfb_rtp sky130_fd_pr__cap_mim_m3_1 l=7.07 w=7.07
.ends
.subckt bias vdd vss
X0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
.ends
"""


def test_extracted_core_is_grouped_by_its_nets():
    groups = extracted_groups(EXTRACTED)
    assert groups == {"x0": "folding_sources", "x1": "folding_sources", "x2": "input_pair", "x3": "n_cascodes",
                      "x4": "sinks", "x5": "tail", "x6": "feedback", "x7": "cmfb_shift", "x8": "other",
                      "x9": "p_cascodes"}


def test_extracted_names_take_their_group_from_the_core():
    groups = extracted_groups(EXTRACTED)
    devices = {"m.xstage.xcore.x2.msky130_fd_pr__nfet_01v8_lvt": 3e-4,
               "m.xstage.xcore.x1.msky130_fd_pr__pfet_01v8": 4e-4,
               "m.xstage.xbias.x0.msky130_fd_pr__nfet_01v8": 0.0}
    shares = group_shares(devices, 5e-4, groups)
    assert shares["input_pair"] == pytest.approx(36.0)
    assert shares["folding_sources"] == pytest.approx(64.0)
    assert shares["other"] == pytest.approx(0.0)
    assert group_shares(devices, 5e-4)["other"] == pytest.approx(100.0)
