import pytest

from benches.gen import common, decks

KIT = """* a kit netlist
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
.ends
"""


def blocks(tmp_path, header, ctrl):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "ctrl.spice").write_text(ctrl)
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    return tmp_path, kit


def test_each_kit_cell_of_the_core_once_with_every_pin_on_ground(tmp_path):
    folder, kit = blocks(tmp_path, "XB A 0 0 VDD VDD Y sky130_fd_sc_hd__inv_1  ; a comment\n",
                         "XF CK D VSS VSS VDD VDD Q sky130_fd_sc_hd__dfxtp_1\n"
                         "XI A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1\n"
                         "* XC A B sky130_fd_sc_hd__nor2_1 in a comment\n")
    lines = common.kit_cell_anchors(folder, kit)
    instances = [line for line in lines if not line.startswith("*")]
    assert instances == ["XKIT_dfxtp_1 0 0 0 0 0 0 0 sky130_fd_sc_hd__dfxtp_1",
                         "XKIT_inv_1 0 0 0 0 0 0 sky130_fd_sc_hd__inv_1"]


def test_a_cell_missing_from_the_kit_fails(tmp_path):
    folder, kit = blocks(tmp_path, "", "XN A B VSS VSS VDD VDD Y sky130_fd_sc_hd__nor2_1\n")
    with pytest.raises(ValueError, match="nor2_1"):
        common.kit_cell_anchors(folder, kit)


def test_the_kit_layout_readpower_deck_places_the_anchors_after_the_core():
    deck = decks.readpower(kit_layout=True)
    core = next(i for i, line in enumerate(deck) if line.startswith("XCORE "))
    anchors = [i for i, line in enumerate(deck) if line.startswith("XKIT_")]
    assert anchors and min(anchors) > core
    assert len(anchors) == len(common.kit_cells_of_core())


@pytest.mark.parametrize("build", [decks.readpower, decks.readwrite])
def test_the_macro_decks_place_none(build):
    assert not [line for line in build() if line.startswith("XKIT_")]
