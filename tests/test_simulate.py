import pytest

import simulate


def environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}


def test_corner_from_signoff_environment(tmp_path):
    corner = simulate.Corner.from_environment(environment(tmp_path))
    assert (corner.name, corner.vdd, corner.temp) == ("tt", 1.8, 27.0)
    assert f'.include "{tmp_path / "header.spice"}"' in corner.prelude()
    assert "coil.spice" in corner.prelude()


def test_missing_variable_fails(tmp_path):
    variables = environment(tmp_path)
    del variables["SIGNOFF_NETLIST"]
    with pytest.raises(simulate.SimulationError, match="SIGNOFF_NETLIST"):
        simulate.Corner.from_environment(variables)


def test_missing_header_file_fails(tmp_path):
    variables = environment(tmp_path)
    variables["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    with pytest.raises(simulate.SimulationError):
        simulate.Corner.from_environment(variables)


def test_garbled_supply_fails(tmp_path):
    variables = environment(tmp_path) | {"SIGNOFF_VDD": "high"}
    with pytest.raises(ValueError):
        simulate.Corner.from_environment(variables)
