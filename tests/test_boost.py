# ------------------------------------------------------------------------------
# test_boost.py   opening the boost loops in the extracted core
# ------------------------------------------------------------------------------

import pytest

from reufold import boost

EXTRACTED = """* core, extracted by Magic
.subckt core vdd vss inp outn
X0 xota_xbn1_fb xota_sinkn xota_xbn1_tail vdd sg13_lv_pmos w=5u l=0.5u
X1 xota_xbn1_tail xota_sinkn xota_xbn1_fa vdd sg13_lv_pmos w=5u l=0.5u
X2 outn xota_gnn xota_sinkn vss sg13_lv_nmos w=6u l=0.3u
X3 xota_xbp1_fb xota_foldn xota_xbp1_tail vss sg13_lv_nmos w=6u l=0.5u
X4 xota_foldn inp xota_tail vss sg13_lv_nmos w=5u l=0.75u
Cw1 outn xota_sinkn 5e-15
.ends core
"""


def test_sense_gates_move_to_their_ports():
    opened = boost.open_core(EXTRACTED).splitlines()
    assert opened[0] == ".subckt core_open vdd vss inp outn nsense xota_sinkn psense xota_foldn"
    assert opened[1].split()[:5] == ["X0", "xota_xbn1_fb", "nsense", "xota_xbn1_tail", "vdd"]
    assert opened[2].split()[2] == "nsense"
    assert opened[4].split()[2] == "psense"
    # the cascode's source and the input pair's drain stay on the sensed nets
    assert opened[3].split()[3] == "xota_sinkn"
    assert opened[5].split()[1] == "xota_foldn"
    assert opened[6] == "Cw1 outn xota_sinkn 5e-15"
    assert opened[-1] == ".ends core_open"


def test_schematic_core_is_refused():
    schematic = ".subckt core vdd vss\nxbias vdd vss iref en vbn vbnc vbp vbpc vcmi bias\n.ends core\n"
    with pytest.raises(boost.BoostError):
        boost.open_core(schematic)


def test_foreign_gate_is_refused():
    foreign = EXTRACTED.replace("X4 xota_foldn inp", "X4 xota_other xota_foldn")
    with pytest.raises(boost.BoostError):
        boost.open_core(foreign)


def test_missing_core_or_gates():
    with pytest.raises(boost.BoostError):
        boost.open_core("* nothing\n.subckt other a b\n.ends other\n")
    with pytest.raises(boost.BoostError):
        boost.open_core(EXTRACTED.replace("xota_foldn", "xota_elsewhere"))
    with pytest.raises(boost.BoostError):
        boost.open_core(EXTRACTED.replace(".ends core\n", ""))
