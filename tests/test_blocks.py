import pytest

from nyadel import blocks

DIVIDER = """Divider for the block-run tests
.param top = 2
v1 a 0 {top}
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
.endc
.end
"""


@pytest.fixture
def kit(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return header, netlist


def deck(tmp_path, monkeypatch, text):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "divider.sp").write_text(text)
    return "divider.sp"


def test_deck_gets_header_netlist_and_new_parameters(tmp_path, monkeypatch, kit):
    name = deck(tmp_path, monkeypatch, DIVIDER + ".include ip/top.spice\n")
    text = blocks.deck_text(name, *kit, {"top": 3})
    lines = text.splitlines()
    assert lines[0] == "Divider for the block-run tests"
    assert lines[1] == f".include {kit[0]}" and lines[2] == f".include {kit[1]}"
    assert ".param top = 3" in lines and ".param top = 2" not in lines
    assert f".include {tmp_path / 'ip/top.spice'}" in lines


def test_unknown_parameter_fails(tmp_path, monkeypatch, kit):
    name = deck(tmp_path, monkeypatch, DIVIDER)
    with pytest.raises(blocks.BlockError):
        blocks.deck_text(name, *kit, {"bottom": 1})


def test_figures_of_a_log():
    text = "half = 1.500000e+00\nnoise\nv(b) = 3\nbias_ua = -2.5e-1\nbias_ua = 7\nname = nan\n"
    assert blocks.figures_in(text) == {"half": 1.5, "bias_ua": 7.0}


def test_runs_a_deck_and_reads_its_figure(tmp_path, monkeypatch, kit):
    name = deck(tmp_path, monkeypatch, DIVIDER)
    figures = blocks.run("divider", name, tmp_path / "runs", *kit, {"top": 3})
    assert figures["half"] == pytest.approx(1.5)
    assert (tmp_path / "runs" / "divider" / ".spiceinit").exists()


def test_a_broken_deck_fails(tmp_path, monkeypatch, kit):
    name = deck(tmp_path, monkeypatch, DIVIDER.replace("r2 b 0 1k", "r2 b 0 nosuchvalue x"))
    with pytest.raises(blocks.BlockError):
        blocks.run("divider", name, tmp_path / "runs", *kit)


def test_missing_deck_and_missing_figure_fail(tmp_path, monkeypatch, kit):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    with pytest.raises(blocks.BlockError):
        blocks.deck_text("none.sp", *kit)
    with pytest.raises(blocks.BlockError):
        blocks.require({"divider": {"half": 1.5}}, "divider", ["half", "whole"])
    assert blocks.require({"divider": {"half": 1.5}}, "divider", ["half"]) == [1.5]


def test_kit_cells_that_the_netlist_lacks(tmp_path, monkeypatch, kit):
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "top.spice").write_text("xgate a b c sky130_fd_sc_hd__dlclkp_1\n")
    library = tmp_path / "kit.spice"
    library.write_text(".subckt sky130_fd_sc_hd__dlclkp_1 A B C\n.ends\n"
                       ".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n"
                       ".subckt sky130_fd_sc_hd__dfxtp_1 D Q\n.ends\n")
    kit[1].write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    deck = (f"title\n.include {tmp_path / 'ip' / 'top.spice'}\n"
            "xflop d q sky130_fd_sc_hd__dfxtp_1\nxinv a y sky130_fd_sc_hd__inv_1\n* sky130_fd_sc_hd__buf_1\n")
    text = blocks.kit_cells(deck, kit[1], library)
    assert ".subckt sky130_fd_sc_hd__dlclkp_1" in text and ".subckt sky130_fd_sc_hd__dfxtp_1" in text
    assert "inv_1" not in text and "buf_1" not in text
    with pytest.raises(blocks.BlockError):
        blocks.kit_cells(deck + "xbuf a y sky130_fd_sc_hd__nosuchcell\n", kit[1], library)
