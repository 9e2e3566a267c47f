# Mirror and pseudo-resistor generators

import pytest

from conftest import bad_cases, build_cell


@pytest.mark.parametrize("params, name", bad_cases("mirror_bad_params.txt"))
def test_bad_mirror_parameter_stops_the_build(params, name, tmp_path):
    print(f"mirror with {{{params}}}, expecting a stop on {name}")
    result = build_cell("mirror.tcl", "nap::mirror", "nap_mirror", params, tmp_path)
    assert result.returncode != 0
    assert f"parameter '{name}'" in result.stderr
    assert not (tmp_path / "nap_mirror.gds").exists()


@pytest.mark.parametrize("params, name", bad_cases("pseudores_bad_params.txt"))
def test_bad_pseudores_parameter_stops_the_build(params, name, tmp_path):
    print(f"pseudores with {{{params}}}, expecting a stop on {name}")
    result = build_cell("pseudores.tcl", "nap::pseudores", "nap_pseudores", params, tmp_path)
    assert result.returncode != 0
    assert f"parameter '{name}'" in result.stderr
    assert not (tmp_path / "nap_pseudores.gds").exists()


@pytest.mark.parametrize("params", ["type n in 1 out 4 w 2 l 2", "type p in 3 out 6 w 3 l 1"])
def test_other_mirrors_build(params, tmp_path):
    result = build_cell("mirror.tcl", "nap::mirror", "nap_mirror", params, tmp_path)
    assert result.returncode == 0, result.stderr


def test_other_pseudores_builds(tmp_path):
    result = build_cell("pseudores.tcl", "nap::pseudores", "nap_pseudores", "w 0.5 l 2", tmp_path)
    assert result.returncode == 0, result.stderr
