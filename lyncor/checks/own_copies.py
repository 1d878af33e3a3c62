"""Own copies of locked rows"""
import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

FREE_KEYS = ("corners", "name", "reason", "about")


class CopyError(Exception):
    pass


@dataclass
class Comparison:
    copy: dict
    locked: dict | None
    locked_name: str
    differences: list = field(default_factory=list)


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CopyError(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CopyError(f"{path}: unreadable ({error})") from error


def include_paths(config, root):
    """The locked files that the configuration includes, with its [vars] filled in."""
    include = config.get("include", [])
    if isinstance(include, str):
        include = [include]
    variables = config.get("vars", {})
    paths = []
    for entry in include:
        # Fill longer names first, so that $mc never eats the start of $mcx.
        for name in sorted(variables, key=len, reverse=True):
            entry = entry.replace(f"${name}", str(variables[name]))
        if "$" in entry:
            raise CopyError(f"include {entry!r} names a variable that [vars] does not set")
        paths.append(Path(root) / entry)
    if not paths:
        raise CopyError("the configuration includes no locked file")
    return paths


def locked_part(config, root):
    """Locked rows by name and the names of every corner, from the included files."""
    rows, corners = {}, []
    for path in include_paths(config, root):
        locked = read_toml(path)
        for row in locked.get("spec", []):
            rows[row["name"]] = row
        corners += [corner["name"] for corner in locked.get("corner", [])]
    return rows, corners


def locked_name(copy):
    """A copy is named after its locked row and its corners, for example offset_3sigma_tt."""
    suffix = "_" + "_".join(copy.get("corners", []))
    name = copy["name"]
    return name[: -len(suffix)] if name.endswith(suffix) and len(name) > len(suffix) else name


def one_of(value, values):
    """True for a single value, bare or in a list of one, that the locked list holds."""
    if isinstance(value, list):
        if len(value) != 1:
            return False
        value = value[0]
    return isinstance(values, list) and not isinstance(value, (list, dict)) and value in values


def at_differences(copy_at, locked_at):
    """Departures of a copy's conditions, which may keep one value of one locked list."""
    found, cut = [], []
    for key in sorted(set(copy_at) | set(locked_at)):
        if key not in copy_at:
            found.append(f"at.{key}: missing, locked row has {locked_at[key]!r}")
        elif key not in locked_at:
            found.append(f"at.{key}: {copy_at[key]!r} added, locked row has none")
        elif copy_at[key] == locked_at[key]:
            continue
        elif one_of(copy_at[key], locked_at[key]):
            cut.append(key)
        else:
            rule = "a copy may keep only one of its values" if isinstance(locked_at[key], list) else "a copy must keep it"
            found.append(f"at.{key}: {copy_at[key]!r}, locked row has {locked_at[key]!r}, and {rule}")
    if len(cut) > 1:
        found.append(f"at: {', '.join(cut)} are all cut, and a copy may cut only one")
    return found


def differences(copy, locked, corners):
    """Every way in which a copy departs from its locked row, beyond its corners and one cut condition."""
    found = []
    keys = set(copy) | set(locked)
    if isinstance(copy.get("at"), dict) and isinstance(locked.get("at"), dict):
        found += at_differences(copy["at"], locked["at"])
        keys.discard("at")
    for key in sorted(keys - set(FREE_KEYS)):
        if key not in copy:
            found.append(f"{key}: missing, locked row has {locked[key]!r}")
        elif key not in locked:
            found.append(f"{key}: {copy[key]!r} added, locked row has none")
        elif copy[key] != locked[key]:
            found.append(f"{key}: {copy[key]!r}, locked row has {locked[key]!r}")

    allowed = locked.get("corners", corners)
    chosen = copy["corners"]
    if not chosen:
        found.append("corners: empty")
    extra = [corner for corner in chosen if corner not in allowed]
    if extra:
        found.append(f"corners: {extra} are not among the locked row's {allowed}")
    return found


def own_conditions(row, locked):
    """True for a row that sets a temperature or supply which no locked row of its figure sets."""
    conditions = row.get("at", {})
    if not isinstance(conditions, dict):
        return False
    peers = [other.get("at", {}) for other in locked.values() if other.get("figure") == row.get("figure")]
    return any(key in conditions and all(peer.get(key) != conditions[key] for peer in peers)
               for key in ("temp", "vdd"))


def compare(config_path, root=None):
    """Compare every own copy of a locked row with that row; raises CopyError when nothing can be compared."""
    config_path = Path(config_path)
    root = Path(root) if root is not None else config_path.resolve().parents[1]
    config = read_toml(config_path)
    locked, corners = locked_part(config, root)
    figures = {row.get("figure") for row in locked.values()}

    # Find the one-corner copies. A row at a temperature or supply of its
    # own (offset_sigma_hot_low) adds a condition and is no copy.
    candidates = [row for row in config.get("spec", []) if "corners" in row and row.get("figure") in figures]
    copies = [row for row in candidates if not own_conditions(row, locked)]
    if not copies:
        raise CopyError(f"{config_path}: no own row copies a locked row at fewer corners")

    # Compare each with its locked row
    comparisons = []
    for copy in copies:
        name = locked_name(copy)
        row = locked.get(name)
        comparison = Comparison(copy, row, name)
        if row is None:
            comparison.differences.append(f"names the locked row {name}, which does not exist")
        else:
            comparison.differences += differences(copy, row, corners)
        comparisons.append(comparison)

    # A fault may stand on a copy, never on a one-corner row of its own
    # figure or conditions, which a changed figure would otherwise hide.
    one_corner = [row for row in config.get("spec", []) if "corners" in row]
    for fault in config.get("fault", []):
        target = str(fault.get("fails", "")).removeprefix("spec:")
        for row in one_corner:
            if row["name"] == target and row not in copies:
                comparison = Comparison(row, None, target)
                comparison.differences.append(f"fault {fault.get('name')} fails it, but it sets a figure or "
                                              "conditions of its own and copies no locked row")
                comparisons.append(comparison)
    return comparisons


def conditions(comparison):
    """The copy's corners and the conditions it cuts from its locked row."""
    found = list(comparison.copy.get("corners", []))
    copy_at = comparison.copy.get("at")
    locked_at = (comparison.locked or {}).get("at")
    if isinstance(copy_at, dict) and isinstance(locked_at, dict):
        found += [f"{key} = {copy_at[key]}" for key in copy_at
                  if key in locked_at and copy_at[key] != locked_at[key]]
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare own one-corner copies with their locked rows.")
    parser.add_argument("config", help="signoff configuration, for example signoff/flash_adc.toml")
    parser.add_argument("--root", help="project root (default: the folder above the configuration's)")
    options = parser.parse_args(arguments)

    try:
        comparisons = compare(options.config, options.root)
    except CopyError as error:
        print(f"error: {error}")
        return 2

    failed = 0
    for comparison in comparisons:
        print(f"{comparison.copy['name']} against {comparison.locked_name} at {', '.join(conditions(comparison))}")
        for difference in comparison.differences:
            print(f"  {difference}")
        failed += bool(comparison.differences)
    print(f"differences = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
