"""gm/ID tables and their lookups."""

import re

import numpy as np
import pytest

from putra.gmid import SweepError, TableError, TableRangeError, Tables, build
from putra.gmid.sweep import read_sweep, run_ngspice
from putra.kit import KitError

KIND_DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RAIL = 1.32


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    print("building tt 27 C tables for L 0.5 and 1 um, vsb 0 and 0.4 V")
    out = tmp_path_factory.mktemp("gmid")
    build(out, kinds=("nmos", "pmos"), corners=("tt",), temps=(27,), lengths=(0.5, 1.0), vsbs=(0.0, 0.4), jobs=None)
    return out


@pytest.fixture(scope="module")
def tables(folder):
    return Tables(folder)


def stored(folder, kind, name, l, vsb, vds):
    """One stored curve against vgs, read straight from the table file."""
    with np.load(folder / f"{kind}_tt_27.npz") as data:
        index = (list(data["l"]).index(l), list(data["vsb"]).index(vsb), int(np.argmin(np.abs(data["vds"] - vds))))
        return data["vgs"].astype(float), data[name][index].astype(float)


def near(expected, rel=0.0, abs=0.0):
    """pytest.approx without its default absolute margin, which would swallow femtofarads."""
    return pytest.approx(expected, rel=rel, abs=abs)


def operating_point(tmp_path, kind, l, vgs, vds, vsb):
    """Direct ngspice operating point, with the PMOS hung from a rail rather than from ground."""
    device = KIND_DEVICES[kind]
    if kind == "nmos":
        nodes = f"vs s 0 0\nvg g 0 {vgs}\nvd d 0 {vds}\nvb b 0 {-vsb}"
    else:
        nodes = f"vs s 0 {RAIL}\nvg g 0 {RAIL - vgs}\nvd d 0 {RAIL - vds}\nvb b 0 {RAIL + vsb}"
    instance = f"@n.xm1.n{device}"
    text = f"""* operating point
.lib cornerMOSlv.lib mos_tt
.temp 27
{nodes}
xm1 d g s b {device} w=5u l={l}u ng=2
.control
set num_threads=1
op
let idrain = abs(i(vd))
let gm = {instance}[gm]
let gds = {instance}[gds]
let vdss = {instance}[vdss]
let vth = {instance}[vth]
let cgg = {instance}[cgg] + {instance}[cgsol] + {instance}[cgdol]
let cdd = {instance}[cdd] + {instance}[cgdol] + {instance}[cjd]
print idrain gm gds vdss vth cgg cdd
.endc
.end
"""
    log = run_ngspice(text, tmp_path / f"op_{kind}")
    values = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    values = {name: float(value) for name, value in values.items()}
    assert len(values) == 7, log
    return values


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_at_vgs_matches_ngspice(tables, tmp_path, kind):
    print(f"comparing {kind} at vgs 0.555 V with a direct operating point")
    p = tables.at_vgs(kind, "tt", 27, l=1.0, vds=0.3, vsb=0.4, vgs=0.555)
    op = operating_point(tmp_path, kind, 1.0, 0.555, 0.3, 0.4)
    assert p.id_w == near(op["idrain"] / 5, rel=0.01)
    assert p.gm_id == near(op["gm"] / op["idrain"], rel=0.01)
    assert p.gm_gds == near(op["gm"] / op["gds"], rel=0.01)
    assert p.vdss == near(op["vdss"], rel=0.01)
    assert p.vth == near(op["vth"], rel=0.01)
    assert p.cgg_w == near(op["cgg"] / 5, rel=0.01)
    assert p.cdd_w == near(op["cdd"] / 5, rel=0.01)
    assert (p.vgs, p.vds, p.vsb, p.l) == (0.555, 0.3, 0.4, 1.0)


def test_at_gm_id_matches_ngspice(tables, tmp_path):
    print("finding nmos vgs for gm/ID 12 and checking it in ngspice")
    p = tables.at_gm_id("nmos", "tt", 27, l=0.5, vds=0.3, vsb=0.0, gm_id=12.0)
    op = operating_point(tmp_path, "nmos", 0.5, p.vgs, 0.3, 0.0)
    assert op["gm"] / op["idrain"] == near(12.0, rel=0.01)
    assert p.id_w == near(op["idrain"] / 5, rel=0.01)


def test_at_gm_id_by_hand(tables, folder):
    print("interpolating pmos vgs for gm/ID 12 by hand")
    vgs, gm_id = stored(folder, "pmos", "gm_id", 1.0, 0.0, 0.3)
    k = int(np.argmax(gm_id))
    while gm_id[k + 1] > 12.0:
        k += 1
    expected = vgs[k] + (gm_id[k] - 12.0) / (gm_id[k] - gm_id[k + 1]) * (vgs[k + 1] - vgs[k])
    p = tables.at_gm_id("pmos", "tt", 27, l=1.0, vds=0.3, vsb=0.0, gm_id=12.0)
    assert p.vgs == near(expected, abs=1e-6)
    assert p.gm_id == near(12.0, rel=1e-6)


def test_at_id_w_matches_ngspice(tables, tmp_path):
    print("finding pmos vgs for 2.5 uA/um and checking it in ngspice")
    p = tables.at_id_w("pmos", "tt", 27, l=0.5, vds=0.3, vsb=0.0, id_w=2.5e-6)
    op = operating_point(tmp_path, "pmos", 0.5, p.vgs, 0.3, 0.0)
    assert op["idrain"] / 5 == near(2.5e-6, rel=0.01)
    assert p.id_w == near(2.5e-6, rel=1e-6)


def test_vds_and_vsb_blend_linearly(tables, folder):
    print("checking a point between vds and vsb grid lines by hand")
    corners = [(vsb, vds) for vsb in (0.0, 0.4) for vds in (0.3, 0.31)]
    gm_gds = [stored(folder, "nmos", "gm_gds", 1.0, vsb, vds)[1][60] for vsb, vds in corners]
    id_w = [stored(folder, "nmos", "id_w", 1.0, vsb, vds)[1][60] for vsb, vds in corners]
    p = tables.at_vgs("nmos", "tt", 27, l=1.0, vds=0.305, vsb=0.2, vgs=0.6)
    assert p.gm_gds == near(np.mean(gm_gds), rel=1e-5)
    assert p.id_w == near(np.exp(np.mean(np.log(id_w))), rel=1e-5)


def test_table_holds_device_size(folder):
    with np.load(folder / "nmos_tt_27.npz") as data:
        assert (float(data["w"]), int(data["ng"])) == (5.0, 2)
        assert list(data["l"]) == [0.5, 1.0] and list(data["vsb"]) == [0.0, 0.4]
        assert data["id_w"].shape == (2, 2, len(data["vds"]), len(data["vgs"]))
        assert (data["vgs"][0], data["vgs"][-1], data["vds"][0], data["vds"][-1]) == (0.0, 1.32, 0.05, 1.32)


EDGES = [
    ("vds", "at_vgs", dict(vds=0.05), dict(vds=0.049)),
    ("vds", "at_vgs", dict(vds=1.32), dict(vds=1.321)),
    ("vsb", "at_vgs", dict(vsb=0.0), dict(vsb=-0.001)),
    ("vsb", "at_vgs", dict(vsb=0.4), dict(vsb=0.401)),
    ("vgs", "at_vgs", dict(vgs=0.0), dict(vgs=-0.001)),
    ("vgs", "at_vgs", dict(vgs=1.32), dict(vgs=1.321)),
    ("l", "at_vgs", dict(l=0.5), dict(l=0.51)),
    ("l", "at_vgs", dict(l=1.0), dict(l=0.13)),
    ("vds", "at_gm_id", dict(vds=1.32), dict(vds=1.321)),
    ("vsb", "at_id_w", dict(vsb=0.4), dict(vsb=0.401)),
]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("quantity,method,inside,outside", EDGES)
def test_range_edges(tables, kind, quantity, method, inside, outside):
    base = {"at_vgs": dict(vgs=0.6), "at_gm_id": dict(gm_id=10.0), "at_id_w": dict(id_w=1e-6)}[method]
    arguments = dict(dict(l=1.0, vds=0.3, vsb=0.0), **base)
    getattr(tables, method)(kind, "tt", 27, **dict(arguments, **inside))
    with pytest.raises(TableRangeError, match=f"^{quantity} "):
        getattr(tables, method)(kind, "tt", 27, **dict(arguments, **outside))


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gm_id_edges(tables, folder, kind):
    print(f"probing the {kind} gm/ID range at its peak and at the top of vgs")
    gm_id = stored(folder, kind, "gm_id", 1.0, 0.0, 0.3)[1]
    arguments = dict(l=1.0, vds=0.3, vsb=0.0)
    tables.at_gm_id(kind, "tt", 27, **arguments, gm_id=gm_id.max() - 1e-4)
    tables.at_gm_id(kind, "tt", 27, **arguments, gm_id=gm_id[-1] + 1e-4)
    with pytest.raises(TableRangeError, match="above the peak"):
        tables.at_gm_id(kind, "tt", 27, **arguments, gm_id=gm_id.max() + 1e-3)
    with pytest.raises(TableRangeError, match="below"):
        tables.at_gm_id(kind, "tt", 27, **arguments, gm_id=gm_id[-1] - 1e-3)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_id_w_edges(tables, folder, kind):
    id_w = stored(folder, kind, "id_w", 1.0, 0.0, 0.3)[1]
    arguments = dict(l=1.0, vds=0.3, vsb=0.0)
    assert tables.at_id_w(kind, "tt", 27, **arguments, id_w=id_w[0] * 1.001).vgs < 0.01
    assert tables.at_id_w(kind, "tt", 27, **arguments, id_w=id_w[-1] * 0.999).vgs > 1.31
    for outside in (id_w[0] * 0.99, id_w[-1] * 1.01):
        with pytest.raises(TableRangeError, match="^id_w "):
            tables.at_id_w(kind, "tt", 27, **arguments, id_w=outside)


def test_missing_table_fails(tables):
    with pytest.raises(TableError, match="missing"):
        tables.at_vgs("nmos", "ss", 27, l=1.0, vds=0.3, vsb=0.0, vgs=0.6)


@pytest.mark.parametrize("damage", ["garbage", "truncated", "no gm_id", "nan"])
def test_garbled_table_fails(folder, tmp_path, damage):
    print(f"loading a table damaged by {damage}")
    path = tmp_path / "nmos_tt_27.npz"
    if damage == "garbage":
        path.write_bytes(b"not a table\n" * 100)
    elif damage == "truncated":
        data = (folder / "nmos_tt_27.npz").read_bytes()
        path.write_bytes(data[:len(data) // 2])
    else:
        with np.load(folder / "nmos_tt_27.npz") as data:
            contents = {key: data[key] for key in data.files}
        if damage == "no gm_id":
            del contents["gm_id"]
        else:
            contents["gm_gds"][1, 0, 25, 60] = np.nan
        np.savez(path, **contents)
    with pytest.raises(TableError, match="garbled"):
        Tables(tmp_path).at_vgs("nmos", "tt", 27, l=1.0, vds=0.3, vsb=0.0, vgs=0.6)


def test_wrong_kit_refused(folder, tmp_path):
    with pytest.raises(KitError, match="nokit"):
        Tables(folder, kit_name="nokit")
    with pytest.raises(KitError, match="nokit"):
        build(tmp_path, kinds=("nmos",), corners=("tt",), temps=(27,), lengths=(1.0,), vsbs=(0.0,), jobs=1,
              kit_name="nokit")
    assert not any(tmp_path.iterdir())


def test_ngspice_error_fails(tmp_path):
    deck = ".lib cornerMOSlv.lib mos_nocorner\nvg g 0 0.6\nxm1 g g 0 0 sg13_lv_nmos w=5u l=1u ng=2\n.op\n.end\n"
    with pytest.raises(SweepError, match="ngspice failed"):
        run_ngspice("* bad corner\n" + deck, tmp_path / "run")


def test_missing_and_garbled_sweep_fail(folder, tmp_path):
    with pytest.raises(SweepError, match="no sweep file"):
        read_sweep(tmp_path / "sweep.txt", "nmos")
    path = tmp_path / "short.txt"
    path.write_text("v-sweep v(g)\n0 0\n")
    with pytest.raises(SweepError):
        read_sweep(path, "nmos")
    path.write_text("v-sweep v(g)\n0 zero\n")
    with pytest.raises(SweepError, match="garbled"):
        read_sweep(path, "nmos")
