import argparse
import difflib
import itertools
import json
import math
import sys
from pathlib import Path

RELATIVE = 1e-7
FLOOR = 1e-300
# The DAC's systematic DNL is zero in exact arithmetic, so its stored value is rounding noise of a
# few 1e-15 LSB, or exactly zero, and no relative bound holds it. It gets an absolute bound instead.
ABSOLUTE = {"dnl_lsb": 1e-9}
ABSENT = object()


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def close(committed, built, absolute=FLOOR):
    if committed == built:
        return True
    if not (math.isfinite(committed) and math.isfinite(built)):
        return math.isnan(committed) and math.isnan(built)
    return abs(committed - built) <= max(RELATIVE * max(abs(committed), abs(built)), absolute)


def json_differences(committed, built, where="", absolute=FLOOR):
    """(JSON path, committed value, built value) for every place where the two records differ."""
    if isinstance(committed, dict) and isinstance(built, dict):
        for key in sorted(committed.keys() | built.keys()):
            inner = f"{where}/{key}"
            if key not in built:
                yield inner, committed[key], ABSENT
            elif key not in committed:
                yield inner, ABSENT, built[key]
            else:
                yield from json_differences(committed[key], built[key], inner, ABSOLUTE.get(key, absolute))
    elif isinstance(committed, list) and isinstance(built, list):
        if len(committed) != len(built):
            yield where or "/", committed, built
            return
        for index, (old, new) in enumerate(zip(committed, built)):
            yield from json_differences(old, new, f"{where}[{index}]", absolute)
    elif is_number(committed) and is_number(built):
        if not close(committed, built, absolute):
            yield where or "/", committed, built
    elif type(committed) is not type(built) or committed != built:
        yield where or "/", committed, built


def text_differences(committed, built):
    """(line, committed line, built line) for every changed line; line numbers are the committed file's
    where it has the line."""
    old = committed.splitlines(keepends=True)
    new = built.splitlines(keepends=True)
    matcher = difflib.SequenceMatcher(None, old, new, autojunk=False)
    for tag, old_start, old_end, new_start, new_end in matcher.get_opcodes():
        if tag == "equal":
            continue
        pairs = itertools.zip_longest(old[old_start:old_end], new[new_start:new_end], fillvalue=ABSENT)
        for offset, (before, after) in enumerate(pairs):
            number = old_start + offset + 1 if before is not ABSENT else new_start + offset + 1
            yield f"line {number}", before, after


def shown(value):
    if value is ABSENT:
        return "absent"
    if isinstance(value, dict):
        return f"an object of {len(value)} keys"
    if isinstance(value, list):
        return f"a list of {len(value)} items"
    return json.dumps(value)


def shown_line(line):
    return "absent" if line is ABSENT else repr(line)


def load(path):
    try:
        return json.loads(path.read_bytes())
    except ValueError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from None


def compare(committed, built, names):
    """Every difference between the named files of the two folders, one line each; JSON files by
    structure with numbers within RELATIVE, every other file exactly."""
    committed, built = Path(committed), Path(built)
    if not names:
        return [f"{committed}: no files named to compare with {built}"]
    found = []
    for name in names:
        old, new = committed / name, built / name
        missing = [str(path) for path in (old, new) if not path.is_file()]
        if missing:
            found += [f"{path}: missing" for path in missing]
            continue

        if name.endswith(".json"):
            try:
                pairs = list(json_differences(load(old), load(new)))
            except ValueError as error:
                found.append(str(error))
                continue
            found += [f"{old} {where}: committed {shown(before)}, built {shown(after)}" for where, before, after in pairs]
            continue

        before, after = old.read_bytes(), new.read_bytes()
        if before != after:
            # surrogateescape keeps every byte, so a difference survives the decoding
            lines = text_differences(before.decode("utf-8", "surrogateescape"), after.decode("utf-8", "surrogateescape"))
            found += [f"{old} {where}: committed {shown_line(line_before)}, built {shown_line(line_after)}"
                      for where, line_before, line_after in lines]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemta.stale",
                                     description="compare the committed sizing files with the ones the sizer wrote")
    parser.add_argument("committed", help="folder of the committed files (design/<kit>)")
    parser.add_argument("built", help="folder of the files just written (build/design/<kit>)")
    parser.add_argument("files", nargs="*")
    options = parser.parse_args(argv)
    found = compare(options.committed, options.built, options.files)
    for line in found:
        print(line)
    if found:
        print(f"nemta.stale: {options.committed} does not match {options.built}; if the sizing was meant to "
              f"change, make design refreshes the committed copy")
        return 1
    print(f"{options.committed}: {len(options.files)} files equal to {options.built} (JSON numbers within {RELATIVE:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
