"""last_state: node voltages at the last point of a wrdata table, from a transient or a .dc sweep."""

import pytest

from argontone.spice import SimulationError, last_state

HEADER = " temp-sweep  xdut.x  xdut.xcore.level  n.xdut.xq1.q#ci  vsupply#branch\n"


def test_last_point_without_inner_nodes(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(HEADER + " 27 1.08 1.75 0.9 -1e-5\n -40 1.07 1.81 0.95 -1.1e-5\n")
    assert last_state(path) == {"xdut.x": 1.07, "xdut.xcore.level": 1.81}


def test_names_and_values_must_agree(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(HEADER + " -40 1.07 1.81\n")
    with pytest.raises(SimulationError):
        last_state(path)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(HEADER)
    with pytest.raises(SimulationError):
        last_state(path)


def test_table_without_the_ip_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" time  in  out\n 3e-05 1.07 1.72\n")
    with pytest.raises(SimulationError):
        last_state(path)
