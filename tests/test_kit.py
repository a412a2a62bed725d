import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from luzprim import kit

ROOT = Path(__file__).parent.parent


def test_kit_loads_beside_a_blocked_temp_folder(tmp_path):
    # a folder in the way of the kit's preprocessed module: the load must not write there,
    # as it would when two builds load the kit at once
    (tmp_path / "bondpad_code_pre.py").mkdir()
    code = ("import tempfile\nfrom luzprim import kit\nkit.load()\n"
            "assert tempfile.gettempdir() == tempfile.gettempdir()\nprint(tempfile.gettempdir())")
    run = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=120,
                         env={**os.environ, "TMPDIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip() == str(tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == ["bondpad_code_pre.py"]


def test_a_kit_not_on_this_machine_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


# rule values against the kit's own technology file
TECH = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" \
    / "sg13g2_tech_default.json"
AREA_RULES = {"MIM.f", "MIM.g"}     # um^2 in the kit's file, nm^2 here
# The kit's deck writes LU.d1's 6 um inline, and its file holds only LU.d.
SAME_AS = {"LU.d1": "LU.d"}


def kit_rules(path=TECH):
    rules = json.loads(Path(path).read_text())["drc_rules"]
    return {name.lower(): value for name, value in rules.items()}


def kit_value_nm(name, rules):
    key = SAME_AS.get(name, name).replace(".", "_").lower()
    if key not in rules:
        raise KeyError(f"{name}: no {key} in the kit's technology file")
    return rules[key] * (1e6 if name in AREA_RULES else 1e3)


@pytest.mark.parametrize("name", sorted(kit.RULES))
def test_rule_equals_the_kit_technology_file(name):
    assert kit.RULES[name] == pytest.approx(kit_value_nm(name, kit_rules()), abs=0.5)


def test_rule_one_grid_step_off_the_kit_file_is_caught():
    rules = kit_rules()
    assert kit_value_nm("M1.b", rules) == pytest.approx(180)
    assert kit.RULES["M1.b"] + 5 != pytest.approx(kit_value_nm("M1.b", rules), abs=0.5)


def test_rule_missing_from_the_kit_file_fails():
    with pytest.raises(KeyError, match="nokit_rule"):
        kit_value_nm("NOKIT.rule", {})


def test_garbled_kit_file_fails(tmp_path):
    garbled = tmp_path / "tech.json"
    garbled.write_text("{ drc_rules: ")
    with pytest.raises(json.JSONDecodeError):
        kit_rules(garbled)
