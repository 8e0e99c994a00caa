# ------------------------------------------------------------------------------
# test_core.py   figures of the drawn core's bench
# ------------------------------------------------------------------------------

import pytest

from reufold import core

EXTRACTED = """* core, extracted by Magic
.subckt core vdd vss inp inn outp outn
X0 xota_foldn inp xota_xmain_tail vss sg13_lv_nmos w=5u l=0.5u
Cw0 inp vss 10f
Cw1 inn vss 10.2e-15
Cw2 inp inn 1f
Cw3 outp vss 20f
Cw4 outn vss 21f
Cw5 xota_foldn vss 5f
Cw6 xota_foldp vss 5f
Cw7 xota_sinkn vss 4f
Cw8 xota_sinkp vss 4f
Cw9 xota_gpn vss 3f
Cw10 xota_gpp vss 3f
Cw11 xota_gnn vss 2f
Cw12 xota_gnp
+ vss 2f
Cw13 xota_xbn1_fa vss 1f
Cw14 xota_xbn2_fa vss 1f
Cw15 xota_xbp1_md vss 1f
Cw16 xota_xbp2_md vss 1.5f
.ends core
"""

LEF = """LAYER Metal4
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.103 ;
END Metal4
LAYER Via4
  TYPE CUT ;
  RESISTANCE 20 ;
END Via4
LAYER TopMetal1
  RESISTANCE RPERSQ 0.021 ;
END TopMetal1
"""


def test_net_capacitance_adds_every_capacitor():
    total = core.net_capacitance(EXTRACTED)
    assert total["inp"] == pytest.approx(11e-15)
    assert total["inn"] == pytest.approx(11.2e-15)
    assert total["xota_gnp"] == pytest.approx(2e-15)
    assert "x0" not in total


def test_pairs_and_twins():
    found = {name: (first, second) for name, first, second in core.pairs(core.net_capacitance(EXTRACTED))}
    assert set(found) == {"in", "out", "fold", "sink", "gp", "gn", "nboost_fa", "pboost_md"}
    assert core.mismatch_pct(*found["out"]) == pytest.approx(100 / 21)
    assert core.mismatch_pct(*found["pboost_md"]) == pytest.approx(100 / 3)


def test_twin_without_partner_is_refused():
    with pytest.raises(core.CoreError):
        core.pairs(core.net_capacitance(EXTRACTED.replace("xota_xbn2_fa", "xota_xbn2_fb")))


def test_schematic_netlist_is_refused():
    with pytest.raises(core.CoreError):
        core.pairs(core.net_capacitance(".subckt core vdd vss\n.ends core\n"))


def test_sheet_resistances_from_lef():
    sheets = core.sheet_resistances(LEF)
    assert sheets == {"Metal4": 0.103, "Via4": 20.0, "TopMetal1": 0.021}


def test_drops_add_the_current_of_every_block_fed():
    sheets = core.sheet_resistances(LEF)
    rows = core.read_straps("""# net layer amount width blocks
vdd metal6 100 5 bias ota
vdd via4 10 0 ota
vss metal4 10 1 bias
""")
    currents = {("bias", "vdd"): -1e-4, ("ota", "vdd"): -3e-4, ("bias", "vss"): 1e-4, ("ota", "vss"): 3e-4}
    drop = core.drops(rows, currents, sheets)
    trunk = 0.021 * 100 / 5 * 4e-4
    assert drop[("bias", "vdd")] == pytest.approx(trunk)
    assert drop[("ota", "vdd")] == pytest.approx(trunk + 2.0 * 3e-4)
    assert drop[("bias", "vss")] == pytest.approx(0.103 * 10 * 1e-4)
    assert ("ota", "vss") not in drop


def test_unknown_layer_and_block_are_refused():
    sheets = core.sheet_resistances(LEF)
    with pytest.raises(core.CoreError):
        core.drops(core.read_straps("vdd metal9 1 1 bias"), {("bias", "vdd"): 1e-4}, sheets)
    with pytest.raises(core.CoreError):
        core.drops(core.read_straps("vdd metal4 1 1 cmfb"), {("bias", "vdd"): 1e-4}, sheets)
    with pytest.raises(core.CoreError):
        core.read_straps("vdd metal4 1")


def test_currents_deck_gives_each_block_its_supplies():
    deck = core.currents_deck({"bias", "ota_main", "otaref", "nboost", "pboost", "ota", "cmfb", "tgate"})
    assert ".include" not in deck
    assert "xnboost2 nboost2_vdd nboost2_vss refn sinkp gnp vbn vbnc vbp nboost" in deck
    assert 'echo "i_cmfb_vss = $&i_cmfb_vss"' in deck
    assert ".include" in core.currents_deck()
    found = {f"i_{name}_{net}": 1e-6 for name, pins, cell in core.BLOCKS for net in ("vdd", "vss")}
    assert core.block_currents(found)[("ota", "vdd")] == 1e-6
    del found["i_ota_vdd"]
    with pytest.raises(core.CoreError):
        core.block_currents(found)
