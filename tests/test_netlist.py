import pathlib

import pytest

from gilt_radix import netlist

ROOT = pathlib.Path(__file__).parent.parent

# a stage in the form signoff extracts: flat, fingers apart, parasitic capacitors
EXTRACTED = """\
* extracted
.subckt mdac vdd vss topp outp
X0 outp xota_gcasp xota_foldp vss sky130_fd_pr__nfet_01v8_lvt ad=5.8 pd=40.58
+ AS=5.8 PS = 40.58 W=20 L=0.5
X1 xota_foldp xota_gcasp outp vss sky130_fd_pr__nfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58
+ w=20 l=0.5
X2 xota_gcasp xota_foldp xota_btp xota_btp sky130_fd_pr__pfet_01v8 w=8 l=1
X3 xota_gcasp xota_bdp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
X4 topp outp sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
C0 xota_gcasp vss 2.1f
C1 xota_gcasp outp 0.4f $ overlap
.ends
"""


def schematic_stage():
    return netlist.flatten(netlist.read(ROOT / "cells" / "mdac.spice"), "mdac")


def gates_on(subckt, net):
    return sorted(e.name for e in subckt.elements if e.is_mosfet() and e.nodes[1] == net)


def test_schematic_flattens_with_extracted_names():
    stage = schematic_stage()
    assert stage.ports[:4] == ["vdd", "vss", "inp", "inn"]
    assert len(stage.ports) == 22
    assert not any(e.letter == "x" and e.model in ("ota", "cmfb", "insampler")
                   for e in stage.elements)
    nets = stage.nets()
    for net in ("topp", "topn", "cmfb", "vbias", "xota_gcasp", "xota_gcasn", "xota_grep",
                "xota_foldp", "fp"):
        assert net in nets
    assert "gcasp" not in nets


def test_nested_instances_name_nets_by_path():
    text = """
.subckt leaf a b
r1 a mid 1k
r2 mid b 1k
.ends
.subckt middle a b
xl a inner leaf
c1 inner b 1f
.ends
.subckt top p q
xm p q middle
.ends
"""
    flat = netlist.flatten(netlist.parse(text), "top")
    assert sorted(flat.nets()) == ["p", "q", "xm_inner", "xm_xl_mid"]
    assert [e.name for e in flat.elements] == ["r_xm_r_xl_r1", "r_xm_r_xl_r2", "c_xm_c1"]


def test_input_pair_is_cut_from_the_top_plates():
    stage = schematic_stage()
    probed, moved = netlist.split_net(stage, "topp", "topp_gate")
    assert moved == 1
    assert gates_on(probed, "topp_gate") == ["x_xota_xmpin"]
    assert gates_on(probed, "topp") == []
    capacitors = [e for e in probed.elements if e.model == "sky130_fd_pr__cap_mim_m3_1"
                  and "topp" in e.nodes]
    assert len(capacitors) == 36


def test_sinks_are_cut_from_the_cmfb_node():
    probed, moved = netlist.split_net(schematic_stage(), "cmfb", "cmfb_gate")
    assert moved == 2
    assert gates_on(probed, "cmfb_gate") == ["x_xota_xmnsbn", "x_xota_xmnsbp"]
    refresh = [e for e in probed.elements if e.name == "x_xcmfb_xmb"][0]
    assert refresh.nodes[0] == "cmfb"


def test_booster_output_keeps_its_drains():
    probed, moved = netlist.split_net(schematic_stage(), "xota_grep", "xota_grep_gate")
    assert moved == 1
    assert gates_on(probed, "xota_grep_gate") == ["x_xota_xmnrc"]
    drains = [e.name for e in probed.elements if e.nodes[0] == "xota_grep" and "_xm" in e.name]
    assert drains == ["x_xota_xmbfr", "x_xota_xmbmr"]
    loads = [e.name for e in probed.elements if e.nodes[0] == "xota_grep" and "_xcb" in e.name]
    assert len(loads) == 11


def test_extracted_fingers_move_together():
    stage = netlist.flatten(netlist.parse(EXTRACTED), "mdac")
    net = netlist.resolve(stage, ["xota_gcasp", "gcasp"])
    probed, moved = netlist.split_net(stage, net, net + "_gate")
    assert moved == 2
    assert gates_on(probed, "xota_gcasp_gate") == ["x0", "x1"]
    assert [e.name for e in probed.elements if "xota_gcasp" in e.nodes] == ["x2", "x3", "c0", "c1"]
    assert probed.elements[0].rest[-2:] == ["w=20", "l=0.5"]
    exposed = netlist.expose(probed, ["xota_gcasp", "xota_gcasp_gate"], "mdac_loop")
    assert exposed.text().splitlines()[0] == \
        ".subckt mdac_loop vdd vss topp outp xota_gcasp xota_gcasp_gate"


def test_resolve_and_split_refuse_what_is_not_there():
    stage = netlist.flatten(netlist.parse(EXTRACTED), "mdac")
    with pytest.raises(ValueError, match="none of the nets"):
        netlist.resolve(stage, ["grep", "xota_grep"])
    with pytest.raises(ValueError, match="no net"):
        netlist.split_net(stage, "cmfb", "cmfb_gate")
    with pytest.raises(ValueError, match="no gate terminal"):
        netlist.split_net(stage, "topp", "topp_gate")
    with pytest.raises(ValueError, match="already"):
        netlist.split_net(stage, "xota_gcasp", "outp")
    with pytest.raises(ValueError, match="no element"):
        netlist.split_net(stage, "xota_gcasp", "g", also=["c9"])
    with pytest.raises(ValueError, match="already a port"):
        netlist.expose(stage, ["outp"], "copy")
    with pytest.raises(ValueError, match="no net"):
        netlist.expose(stage, ["cmfb"], "copy")


def test_resistive_pieces_are_refused():
    text = EXTRACTED.replace("C0 xota_gcasp vss 2.1f", "R0 xota_gcasp xota_gcasp__1 12")
    stage = netlist.flatten(netlist.parse(text), "mdac")
    with pytest.raises(ValueError, match="pieces"):
        netlist.split_net(stage, "xota_gcasp", "xota_gcasp_gate")


@pytest.mark.parametrize("broken, message", [
    (EXTRACTED.replace(".ends\n", ""), "no .ends"),
    (EXTRACTED + "R9 a b 1k\n", "outside"),
    (EXTRACTED.replace("C1 xota", ".param scale=1\nC1 xota"), "not taken"),
    (EXTRACTED.replace("C0 xota_gcasp vss 2.1f", "B0 xota_gcasp vss v=1"), "kind"),
    (EXTRACTED.replace("C0 xota_gcasp vss 2.1f", "E0 a vss value={v(b)}"), "linear"),
    (EXTRACTED.replace("C0 xota_gcasp vss 2.1f", "C0 xota_gcasp"), "cut short"),
    ("+ w=1\n" + EXTRACTED, "continuation"),
    (EXTRACTED + EXTRACTED, "twice"),
])
def test_lines_that_do_not_parse_raise(broken, message):
    with pytest.raises(ValueError, match=message):
        netlist.parse(broken)
