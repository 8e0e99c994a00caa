# ------------------------------------------------------------------------------
# test_nsd.py   nSD added to the rhigh resistors of a GDS
# ------------------------------------------------------------------------------

import klayout.db as db

from layout import nsd


def layout_with(resistors, marked=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for index, (x, y) in enumerate(resistors):
        body = db.Box(x, y, x + 500, y + 8000)
        top.shapes(layout.layer(*nsd.RES)).insert(body)
        top.shapes(layout.layer(*nsd.PSD)).insert(body.enlarged(180, 180))
        if index in marked:
            top.shapes(layout.layer(*nsd.NSD)).insert(body.enlarged(180, 180))
    top.shapes(layout.layer(*nsd.PSD)).insert(db.Box(50000, 0, 52000, 2000))
    return layout, top


def implant(layout, top):
    return db.Region(top.begin_shapes_rec(layout.layer(*nsd.NSD))).merged()


def test_each_resistor_gets_its_psd_as_nsd():
    layout, top = layout_with([(0, 0), (3000, 0)])
    assert nsd.mark(layout) == 2
    psd = db.Region(top.begin_shapes_rec(layout.layer(*nsd.PSD))).merged()
    wanted = psd.interacting(db.Region(top.begin_shapes_rec(layout.layer(*nsd.RES))))
    assert (implant(layout, top) ^ wanted).is_empty()


def test_psd_away_from_resistors_gets_none():
    layout, top = layout_with([(0, 0)])
    nsd.mark(layout)
    assert not implant(layout, top).interacting(db.Region(db.Box(50000, 0, 52000, 2000))).count()


def test_a_resistor_with_its_nsd_is_left_alone():
    layout, top = layout_with([(0, 0), (3000, 0)], marked=[0])
    assert nsd.mark(layout) == 1
    assert implant(layout, top).count() == 2


def test_missing_file(tmp_path, capsys):
    assert nsd.main([str(tmp_path / "none.gds")]) == 1
    assert "no such file" in capsys.readouterr().err
