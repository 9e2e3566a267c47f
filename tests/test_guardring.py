# Guard ring check

import struct

import pytest

from conftest import CASES, ROOT, run_magic

CHECK = ROOT / "check" / "guardring.tcl"
BUILD = CASES / "guardring_cases.tcl"


def build(case, folder):
    print(f"build guardring case {case} in {folder}")
    result = run_magic(BUILD, folder, {"CASE_ROOT": str(ROOT), "CASE_NAME": case})
    assert result.returncode == 0, result.stderr
    assert (folder / f"{case}.gds").is_file()


def check(folder, gds, cell, net="B"):
    env = {"CHECK_GDS": gds, "CHECK_CELL": cell}
    if net is not None:
        env["CHECK_NET"] = net
    print(f"check {gds} cell {cell} net {net or '(unset)'}")
    result = run_magic(CHECK, folder, env)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("case, code, reason", [
    ("good", 0, None),
    ("no_nring", 1, "innermost ring is not an n-tap ring"),
    ("gap", 1, "innermost ring is not an n-tap ring"),
    ("three_sides", 1, "ring has no contacts on its right side"),
    ("wrong_net", 1, "ring is on net VDD, not B"),
    ("p_inside", 1, "innermost ring is not an n-tap ring"),
    ("contacts_55", 0, None),
    ("contacts_45", 1, "contacts cover 45.0 % of the ring, under 50 %"),
    ("no_ring", 1, "no tap ring at all around the transistors"),
    ("gap_alone", 1, "no closed tap ring encloses the transistors"),
    ("own_well_vdd", 1, "ring is on net VDD, not B"),
    ("own_well_b", 0, None),
    ("split_b_vdd", 1, "ring is on net VDD, not B"),
    ("split_vdd_b", 1, "ring is on net VDD, not B"),
    ("split_b_b", 0, None),
])
def test_drawn_rings(case, code, reason, tmp_path):
    build(case, tmp_path)
    result = check(tmp_path, f"{case}.gds", case)
    assert result.returncode == code
    if code == 0:
        assert "guardring: PASS" in result.stdout
    else:
        assert "guardring: FAIL" in result.stdout
        assert f"guardring: {reason}" in result.stdout


def test_missing_layout_stops(tmp_path):
    result = check(tmp_path, "absent.gds", "good")
    assert result.returncode == 2
    assert "guardring: ERROR: no layout at absent.gds" in result.stderr


def test_unset_net_stops(tmp_path, monkeypatch):
    monkeypatch.delenv("CHECK_NET", raising=False)
    build("good", tmp_path)
    result = check(tmp_path, "good.gds", "good", net=None)
    assert result.returncode == 2
    assert "guardring: ERROR: CHECK_NET is not set" in result.stderr


def test_cell_not_in_layout_stops(tmp_path):
    build("good", tmp_path)
    result = check(tmp_path, "good.gds", "other")
    assert result.returncode == 2
    assert "guardring: ERROR: cell other is not in good.gds" in result.stderr


def test_layout_without_transistors_stops(tmp_path):
    build("no_device", tmp_path)
    result = check(tmp_path, "no_device.gds", "no_device")
    assert result.returncode == 2
    assert "guardring: ERROR: no transistors in no_device" in result.stderr


def gds_records(data):
    """Offsets and types of the records of a GDS stream."""
    records, offset = [], 0
    while offset + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        records.append((offset, kind, length))
        if kind == 0x04 or length < 4:
            break
        offset += length
    return records


def corrupt_copy(good, kind):
    """The good case's GDS cut inside its top cell, with a boundary left open, or with text after ENDLIB."""
    records = gds_records(good)
    if kind == "truncated":
        top = [offset for offset, record, _ in records if record == 0x05][-1]
        return good[:top + (len(good) - top) // 2]
    if kind == "open_boundary":
        boundary = next(i for i, (_, record, _) in enumerate(records) if record == 0x08)
        offset, _, length = next(r for r in records[boundary:] if r[1] == 0x10)
        data = bytearray(good)
        x_last = offset + length - 8
        value = struct.unpack(">i", data[x_last:x_last + 4])[0]
        data[x_last:x_last + 4] = struct.pack(">i", value + 1)
        return bytes(data)
    return good + b"trailing bytes after ENDLIB\n"


# Stop on damaged copies of the good case's GDS
@pytest.mark.parametrize("kind, reason", [
    ("truncated", "ends inside a record or before ENDLIB"),
    ("open_boundary", "Magic reported a broken layout"),
    ("trailing", "bytes after ENDLIB"),
])
def test_corrupt_layout_stops(kind, reason, tmp_path):
    build("good", tmp_path)
    damaged = tmp_path / f"good_{kind}.gds"
    damaged.write_bytes(corrupt_copy((tmp_path / "good.gds").read_bytes(), kind))
    print(f"damaged copy {damaged.name}, {damaged.stat().st_size} bytes")
    result = check(tmp_path, damaged.name, "good")
    assert result.returncode == 2
    assert "guardring: ERROR:" in result.stderr
    assert reason in result.stderr
    assert "guardring: PASS" not in result.stdout
