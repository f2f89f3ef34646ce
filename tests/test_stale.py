import json
import re
import shutil
from pathlib import Path

import pytest

from nemta import stale

ROOT = Path(__file__).resolve().parents[1]
RECORD = {"kit": "sky130", "generated_by": "python3 -m nemta.size sky130", "spare": None, "closed": True,
          "bias": {"amplifier_second": 1.486898887139805e-05, "gate": 0.9781833036400835, "level_error": -4.8070254627722985e-06},
          "current_ma": [1.409104940191947, 1.5811876045518902, 0.0], "segments": 12,
          "unit": {"tt": {"dnl_lsb": 2.3314683517128287e-15, "lsb_ua": 501.79152236283875}}}
TEXT = "Devices (W, L in um)\nM1    nfet     2.00  0.50    4\n"


def sized_files():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    return re.search(r"^SIZED = (.*)$", text, re.MULTILINE).group(1).split()


def scaled(value, factor):
    if isinstance(value, dict):
        return {key: scaled(inner, factor) for key, inner in value.items()}
    if isinstance(value, list):
        return [scaled(inner, factor) for inner in value]
    if isinstance(value, float):
        return value * factor
    return value


def write(folder, record=RECORD, text=TEXT):
    folder.mkdir(parents=True)
    if record is not None:
        (folder / "lld_gm.sizing.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    if text is not None:
        (folder / "lld_gm.sizing.txt").write_text(text)
    return folder


def differences(tmp_path, committed=RECORD, built=RECORD, committed_text=TEXT, built_text=TEXT):
    return stale.compare(write(tmp_path / "committed", committed, committed_text), write(tmp_path / "built", built, built_text),
                         ["lld_gm.sizing.json", "lld_gm.sizing.txt"])


def changed(**changes):
    return {**RECORD, **changes}


# numbers

@pytest.mark.parametrize("relative", [1e-12, 5e-8, -5e-8])
def test_rounding_of_another_machine_passes(tmp_path, relative):
    assert differences(tmp_path, built=scaled(RECORD, 1 + relative)) == []


@pytest.mark.parametrize("relative", [1e-6, 2e-7, -2e-7])
@pytest.mark.parametrize("built_first", [False, True])
def test_numbers_past_the_tolerance_fail(tmp_path, relative, built_first):
    pair = [RECORD, scaled(RECORD, 1 + relative)]
    committed, built = reversed(pair) if built_first else pair
    found = differences(tmp_path, committed, built)
    assert any("/bias/amplifier_second" in line for line in found)


def test_report_names_the_file_the_path_and_both_values(tmp_path):
    found = differences(tmp_path, built=changed(bias={**RECORD["bias"], "gate": 0.98}))
    assert found == [f"{tmp_path / 'committed' / 'lld_gm.sizing.json'} /bias/gate: committed 0.9781833036400835, built 0.98"]


def test_integer_and_float_compare_as_numbers(tmp_path):
    assert differences(tmp_path, built=changed(segments=12.0)) == []
    assert differences(tmp_path / "other", built=changed(segments=13.0)) != []


def test_zero_holds_only_to_the_floor(tmp_path):
    assert differences(tmp_path, built=changed(current_ma=[1.409104940191947, 1.5811876045518902, 1e-20])) != []


def test_dnl_rounding_noise_passes_and_a_real_dnl_fails(tmp_path):
    noise = changed(unit={"tt": {"dnl_lsb": 0.0, "lsb_ua": 501.79152236283875}})
    real = changed(unit={"tt": {"dnl_lsb": 1e-6, "lsb_ua": 501.79152236283875}})
    assert differences(tmp_path, built=noise) == []
    assert differences(tmp_path / "other", built=real) != []


# structure and values other than numbers

@pytest.mark.parametrize("built", [
    changed(kit="sg13g2"),
    changed(closed=False),
    changed(closed=1),
    changed(spare=0.0),
    changed(gate_extra=1.0),
    {key: value for key, value in RECORD.items() if key != "segments"},
    changed(bias={**RECORD["bias"], "pgate": 2.3}),
    changed(current_ma=RECORD["current_ma"][:2]),
    changed(current_ma=RECORD["current_ma"] + [1.0]),
    changed(current_ma="1.409104940191947"),
], ids=["string", "bool", "bool against number", "null against number", "extra key", "missing key",
        "extra nested key", "shorter list", "longer list", "string against list"])
def test_structure_and_exact_values_fail_either_way(tmp_path, built):
    assert differences(tmp_path, built=built) != []
    assert differences(tmp_path / "reversed", committed=built) != []


# files

@pytest.mark.parametrize("side", ["committed", "built"])
def test_missing_file_fails(tmp_path, side):
    records = {"committed": RECORD, "built": RECORD, side: None}
    found = differences(tmp_path, **records)
    assert found == [f"{tmp_path / side / 'lld_gm.sizing.json'}: missing"]


@pytest.mark.parametrize("side", ["committed", "built"])
def test_garbled_json_fails(tmp_path, side):
    whole = json.dumps(RECORD, indent=1, sort_keys=True)
    folders = {name: write(tmp_path / name) for name in ("committed", "built")}
    (folders[side] / "lld_gm.sizing.json").write_text(whole[: len(whole) // 2])
    found = stale.compare(folders["committed"], folders["built"], ["lld_gm.sizing.json"])
    assert len(found) == 1 and "not valid JSON" in found[0]


@pytest.mark.parametrize("built_text", [TEXT.replace("2.00", "2.01"), TEXT.replace("\n", "\r\n"), TEXT.rstrip("\n"),
                                        TEXT + "\n", TEXT.split("\n")[0] + "\n"])
def test_text_differs_by_one_character_fails(tmp_path, built_text):
    assert differences(tmp_path, built_text=built_text) != []
    assert differences(tmp_path / "reversed", committed_text=built_text) != []


def test_no_files_fail(tmp_path):
    committed, built = write(tmp_path / "committed"), write(tmp_path / "built")
    assert stale.compare(committed, built, []) != []
    assert stale.main([str(committed), str(built)]) == 1


# the committed sizing

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_sizing_against_itself_and_a_changed_copy(tmp_path, kit, capsys):
    committed = ROOT / "design" / kit
    files = sized_files()
    assert len(files) == 7
    assert stale.main([str(committed), str(committed), *files]) == 0

    copy = tmp_path / kit
    shutil.copytree(committed, copy)
    path = copy / "lld_gm.sizing.json"
    record = json.loads(path.read_text())
    bias = record["corners"]["fast_cold"]["bias"]
    value = bias["amplifier_second"]
    for relative, status in ((1e-12, 0), (1e-6, 1)):
        bias["amplifier_second"] = value * (1 + relative)
        path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
        assert stale.main([str(committed), str(copy), *files]) == status
    assert "/corners/fast_cold/bias/amplifier_second" in capsys.readouterr().out
