import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "synth" / "spice_netlist.py"

KIT = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""


def routed_module():
    # ports in the order the layout writes them, the bus before the clock
    return {
        "modules": {
            "top": {
                "ports": {
                    "data": {"direction": "input", "bits": [2, 3]},
                    "clk": {"direction": "input", "bits": [4]},
                    "out": {"direction": "output", "bits": [5]},
                },
                "cells": {
                    "inverter": {
                        "type": "sky130_fd_sc_hd__inv_1",
                        "port_directions": {"A": "input", "Y": "output"},
                        "connections": {"A": [4], "Y": [5]},
                    },
                    "FILLER_0_0": {"type": "sky130_fd_sc_hd__fill_1", "port_directions": {}, "connections": {}},
                    "TAP_0": {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "port_directions": {}, "connections": {}},
                },
                "netnames": {},
            }
        }
    }


def write(tmp_path, module):
    source = tmp_path / "routed.json"
    source.write_text(json.dumps(module))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    return source, kit


def run(tmp_path, module, *extra):
    source, kit = write(tmp_path, module)
    output = tmp_path / "routed.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(output), "--top", "top", "--kit", str(kit), *extra],
        capture_output=True,
        text=True,
    )
    return result, output


def test_ports_follow_the_given_order(tmp_path):
    result, output = run(tmp_path, routed_module(), "--ports", "CLK DATA0 DATA1 OUT")
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt top VDD VSS CLK DATA0 DATA1 OUT"
    assert "xinverter CLK VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_1" in lines


def test_cells_without_devices_are_kept_on_the_supplies(tmp_path):
    result, output = run(tmp_path, routed_module())
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt top VDD VSS DATA0 DATA1 CLK OUT"
    assert "xfiller_0_0 VSS VSS VDD VDD sky130_fd_sc_hd__fill_1" in lines
    assert "xtap_0 VSS VDD sky130_fd_sc_hd__tapvpwrvgnd_1" in lines


@pytest.mark.parametrize("ports", ["CLK DATA0 OUT", "CLK DATA0 DATA1 OUT READY", "CLK DATA1 DATA1 OUT"])
def test_port_list_that_differs_fails(tmp_path, ports):
    result, output = run(tmp_path, routed_module(), "--ports", ports)
    assert result.returncode != 0
    assert "ports differ" in result.stderr
    assert not output.exists()


def test_garbled_netlist_fails(tmp_path):
    source, kit = write(tmp_path, routed_module())
    source.write_text('{"modules": {"top": ')
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice"), "--top", "top", "--kit", str(kit)],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
