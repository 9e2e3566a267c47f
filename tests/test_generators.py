# Generators: bad parameters stop the build, other sizes build

import pytest

from conftest import bad_cases, build_cell

GENERATORS = {
    "caparray": ("caparray.tcl", "nap::caparray", "nap_caparray"),
    "pair": ("pair.tcl", "nap::pair", "nap_pair"),
    "ring": ("guardring.tcl", "nap::ringn", "nap_ringn"),
    "mirror": ("mirror.tcl", "nap::mirror", "nap_mirror"),
    "pseudores": ("pseudores.tcl", "nap::pseudores", "nap_pseudores"),
    "ota2": ("ota.tcl", "nap::ota2", "nap_ota2"),
    "bias": ("bias.tcl", "nap::bias", "nap_bias"),
    "prbias": ("bias.tcl", "nap::prbias", "nap_prbias"),
    "bioamp": ("bioamp.tcl", "nap::bioamp", "nap_bioamp"),
}


def cases():
    for kind in GENERATORS:
        for params, name in bad_cases(f"{kind}_bad_params.txt"):
            yield pytest.param(kind, params, name, id=f"{kind}-{params}")


@pytest.mark.parametrize("kind, params, name", list(cases()))
def test_bad_parameter_stops_the_build(kind, params, name, tmp_path):
    source, proc, cell = GENERATORS[kind]
    print(f"{cell} with {{{params}}}, expecting a stop on {name}")
    result = build_cell(source, proc, cell, params, tmp_path)
    assert result.returncode != 0
    assert f"parameter '{name}'" in result.stderr
    assert not (tmp_path / f"{cell}.gds").exists()


@pytest.mark.parametrize("kind, params", [
    ("caparray", "C1 4 C2 24 C3 30 C4 4 w 5.2 l 5.2"),
    ("pair", "w 10 l 1 nf 4 units 6"),
    ("ring", "width 10 height 30 ring 1 mv 0"),
    ("mirror", "type n in 1 out 4 w 2 l 2"),
    ("mirror", "type p in 3 out 6 w 3 l 1"),
    ("pseudores", "w 0.5 l 2"),
    ("ota2", "tail_units 4 sink_units 4 degeneration_l 20 triode_l 10 cmtail_units 2"),
    ("bias", "resistor_l 150 sink1_l 4"),
    ("prbias", "pstage_l 4 nstage_l 8"),
    ("bioamp", "gap 6 shield 2.4"),
])
def test_other_sizes_build(kind, params, tmp_path):
    source, proc, cell = GENERATORS[kind]
    print(f"{cell} with {{{params}}}")
    result = build_cell(source, proc, cell, params, tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / f"{cell}.gds").stat().st_size > 0
