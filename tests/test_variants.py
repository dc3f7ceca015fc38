"""Variant records: every planted bad record fails with its own message naming its field;
the CLI exits 2 and writes nothing into build/; the shipped variants load."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from whittle import BUILD, ROOT
from whittle.spec import VariantError, load_variant

BAD = sorted((ROOT / "tests/cases/bad_variants").glob("*.yaml"))
GOOD = sorted((ROOT / "variants").glob("*.yaml"))


def expectation(path):
    m = re.match(r"# expect: field=(.*?); says=(.*)", path.read_text().splitlines()[0])
    assert m, f"{path} lacks its '# expect:' line"
    return m.group(1), m.group(2).strip()


def test_at_least_ten_bad_records():
    assert len(BAD) >= 10


@pytest.mark.parametrize("path", BAD, ids=[p.stem for p in BAD])
def test_bad_record_fails_with_its_field(path):
    field, says = expectation(path)
    with pytest.raises(VariantError) as exc:
        load_variant(path)
    msg = str(exc.value)
    assert exc.value.field == field
    assert str(path) in msg and f"field '{field}'" in msg and "allowed:" in msg
    assert says in msg


def test_bad_messages_are_distinct():
    msgs = set()
    for p in BAD:
        with pytest.raises(VariantError) as exc:
            load_variant(p)
        msgs.add(str(exc.value).split(": field", 1)[1])
    assert len(msgs) == len(BAD)


@pytest.mark.parametrize("path", BAD[:4], ids=[p.stem for p in BAD[:4]])
def test_cli_rejects_and_writes_nothing(path):
    # the record's own build folder (other tests may write elsewhere in build/ meanwhile)
    m = re.search(r"^name:\s*(\S+)", path.read_text(), re.M)
    name = m.group(1).strip('"') if m else "bad_record_without_name"
    assert not (BUILD / name).exists()
    p = subprocess.run([sys.executable, "-m", "whittle", "signoff", str(path)], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert "bad variant record" in p.stderr and "allowed:" in p.stderr
    assert not (BUILD / name).exists(), "a rejected record wrote into build/"


@pytest.mark.parametrize("path", GOOD, ids=[p.stem for p in GOOD])
def test_shipped_variants_load(path):
    v = load_variant(path)
    assert v.cl_min < v.cl_max and v.mux_inputs in (2, 4, 8)
    assert v.sel_bits == {2: 1, 4: 2, 8: 3}[v.mux_inputs]


def test_shipped_set_covers_both_classes_and_two_esd_classes():
    vs = [load_variant(p) for p in GOOD]
    assert {(v.load_class, v.mux_inputs) for v in vs} >= {("0.1-1nF", 4), ("1-10nF", 8)}
    assert len({v.esd_class for v in vs}) >= 2


def test_missing_file():
    with pytest.raises(VariantError, match="no such file"):
        load_variant(ROOT / "variants/does_not_exist.yaml")
