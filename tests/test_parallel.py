# ------------------------------------------------------------------------------
# test_parallel.py   merging the parallel fingers of an extraction
# ------------------------------------------------------------------------------

import pytest

from reufold import parallel

EXTRACTED = """* core, extracted by Magic
.subckt core vdd vss a b
X0 vdd g a vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 a r0 vss rppd l=18u w=0.5u
X2 a g vdd vdd sg13_lv_pmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=0 ps=0 w=2u l=1u pre_layout=0
X4 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=0 ps=0 w=2u l=1u pre_layout=0
X5 b g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X6 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X7 vss vss vss b sg13_lv_nmos ad=1p pd=4u as=5p ps=20u w=1u l=1u pre_layout=0
X8 vss vss vss b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
Cw0 a b 1e-15
.ends core
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def sizes(line):
    return {word.split("=")[0]: word.split("=")[1] for word in line.split()[6:]}


def test_fingers_in_parallel_become_one_device():
    text, (read, devices, dropped) = parallel.merge(EXTRACTED)
    merged = lines_of(text)
    assert (read, devices, dropped) == (8, 5, 1)
    assert merged["X0"].split()[:6] == ["X0", "vdd", "g", "a", "vdd", "sg13_lv_pmos"]
    assert sizes(merged["X0"])["m"] == "2"
    assert "X2" not in merged


def test_junctions_are_summed_per_net():
    text, _ = parallel.merge(EXTRACTED)
    x0 = sizes(lines_of(text)["X0"])
    # vdd: 1p from X0's drain and 1p from X2's source; a: 2p and 3p
    assert float(x0["ad"]) == pytest.approx(1e-12)
    assert float(x0["as"]) == pytest.approx(2.5e-12)
    assert float(x0["pd"]) == pytest.approx(4e-6)
    assert float(x0["ps"]) == pytest.approx(7e-6)


def test_shorted_channel_splits_its_net_evenly():
    text, _ = parallel.merge(EXTRACTED)
    x7 = sizes(lines_of(text)["X7"])
    assert x7["m"] == "2"
    # 8p on vss, half on each side, shared by two fingers
    assert float(x7["ad"]) == pytest.approx(2e-12)
    assert float(x7["as"]) == pytest.approx(2e-12)


def test_other_devices_stay_as_drawn():
    text, _ = parallel.merge(EXTRACTED)
    merged = lines_of(text)
    # X3 has every terminal on vdd, X4 takes the kit's own junction sizes,
    # X5 has another drain and X6 another length
    assert "X3" not in merged
    assert merged["X4"] == EXTRACTED.splitlines()[6]
    assert "m=" not in merged["X5"] and "m=" not in merged["X6"]
    assert merged["X1"] == "X1 a r0 vss rppd l=18u w=0.5u"
    assert "Cw0 a b 1e-15" in text


def test_multiplied_finger_is_refused():
    with pytest.raises(parallel.ParallelError):
        parallel.merge(".subckt c a b\nX0 a b a b sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=2\n.ends c\n")


def test_finger_without_junctions_is_refused():
    with pytest.raises(parallel.ParallelError):
        parallel.merge(".subckt c a b\nX0 a b a b sg13_lv_nmos w=1u l=1u\n.ends c\n")


MIMS = """.subckt capdac sum bot bridge vss
X0 sum bot cap_cmim l=5.72u w=5.72u
X1 sum bot cap_cmim l=5.72u w=5.72u
X2 bot sum cap_cmim l=5.72u w=5.72u
X3 vss vss cap_cmim l=5.72u w=5.72u
X4 bridge bot cap_cmim l=1.15u w=1.15u
.ends capdac
"""


def test_mim_units_in_parallel_become_one_plate():
    text, _ = parallel.merge(MIMS)
    merged = lines_of(text)
    assert set(merged) == {"X0", "X2", "X4"}
    plate = dict(word.split("=") for word in merged["X0"].split()[4:])
    width, length = float(plate["w"][:-1]), float(plate["l"][:-1])
    # area and perimeter of two units, as the kit's model reads them
    assert width * length == pytest.approx(2 * 5.72 ** 2, rel=1e-5)
    assert width + length == pytest.approx(2 * (5.72 + 5.72), rel=1e-5)
    # the plates are polar, so a unit turned over stays on its own
    assert merged["X2"] == "X2 bot sum cap_cmim l=5.72u w=5.72u"
    assert merged["X4"] == "X4 bridge bot cap_cmim l=1.15u w=1.15u"
