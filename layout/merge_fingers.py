# Parallel finger merge
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__\w*fet\w*$")
KEPT_DEVICES = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
INLINE_COMMENT = re.compile(r"\s\$.*")
CAPACITANCE = re.compile(r"[0-9.]+(e[+-]?[0-9]+)?[fpnaum]?$", re.IGNORECASE)
TRANSISTOR_KEYS = {"w", "l", "ad", "as", "pd", "ps"}


class MergeError(Exception):
    pass


def statements(text, path):
    """Join continuation lines, keeping the line number of each statement."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = INLINE_COMMENT.sub("", line).strip()
        if stripped.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise MergeError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1][1] += " " + stripped[1:].strip()
        else:
            joined.append([number, stripped])
    return joined


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MergeError(f"{where}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MergeError(f"{where}: {text!r} is not a number")
    return value


def schematic_ports(path, cell):
    """Read the port order of CELL from the schematic netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MergeError(f"schematic {path}: {error.strerror}") from None
    for _, statement in statements(text, path):
        words = statement.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise MergeError(f"schematic {path}: {cell} has no ports")
            return ports
    raise MergeError(f"schematic {path}: no .subckt {cell}")


def parse_transistor(words, where):
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in TRANSISTOR_KEYS or key in parameters:
            raise MergeError(f"{where}: unexpected transistor parameter {word!r}")
        parameters[key] = number(value, where)
    missing = TRANSISTOR_KEYS - parameters.keys()
    if missing:
        raise MergeError(f"{where}: transistor without {', '.join(sorted(missing))}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, **parameters}


def check_kept_device(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 3 or not KEPT_DEVICES.match(nodes[-1]):
        raise MergeError(f"{where}: unknown device {' '.join(words)!r}")


def check_capacitor(words, where):
    if len(words) != 4 or not CAPACITANCE.match(words[3]):
        raise MergeError(f"{where}: unreadable capacitor {' '.join(words)!r}")


def value(x):
    return "%.10g" % round(x, 9)


def transistor_line(device):
    """One device for k equal fingers, each finger's junctions the group's mean."""
    count = device["fingers"]
    return (f"{device['name']} {device['drain']} {device['gate']} {device['source']} "
            f"{device['bulk']} {device['model']} ad={value(device['ad'] / count)} pd={value(device['pd'] / count)} "
            f"as={value(device['as'] / count)} ps={value(device['ps'] / count)} w={value(device['w'])} "
            f"l={value(device['l'])} mult={count} m={count}")


def merge(text, ports, path="netlist"):
    """Return the merged netlist of one flat .subckt and the device counts."""
    body = []
    wiring = []
    groups = {}
    cell = None
    ended = False
    nodes = set()
    counts = {"fingers": 0, "transistors": 0, "kept": 0, "capacitors": 0}

    for line_number, statement in statements(text, path):
        where = f"{path}:{line_number}"
        words = statement.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if ended:
            if keyword == ".end" and len(words) == 1:
                continue
            raise MergeError(f"{where}: {words[0]!r} after .ends")

        # Subcircuit frame
        if keyword == ".subckt":
            if cell is not None or len(words) < 2:
                raise MergeError(f"{where}: unexpected .subckt line")
            cell = words[1]
            drawn = words[2:]
            if drawn and sorted(drawn) != sorted(ports):
                raise MergeError(f"{where}: layout ports {drawn} differ from the schematic's {ports}")
            continue
        if cell is None:
            raise MergeError(f"{where}: {words[0]!r} before .subckt")
        if keyword == ".ends":
            ended = True
            continue

        # Merge equal parallel fingers into one transistor
        # The group is written as one finger with m = mult = k, and its junctions are each
        # finger's mean, taken at the node of each finger's own orientation. The models are
        # binned on the finger's width, and the kit draws mismatch as 1/sqrt(l*w*mult), so
        # this keeps both the fingers' speed and their combined mismatch. Summed widths were
        # binned as one wide finger and ran the ring 2 % fast (nf = 1), or drew 11 to 17 %
        # less NMOS threshold mismatch (nf = k); m = k alone shares one finger's draw and
        # overstates mismatch by sqrt(k).
        if keyword.startswith("x") and len(words) >= 6 and TRANSISTOR.match(words[5]):
            finger = parse_transistor(words, where)
            counts["fingers"] += 1
            nodes.update(finger[node] for node in ("drain", "gate", "source", "bulk"))
            key = (finger["model"], finger["l"], finger["w"], finger["gate"], finger["bulk"],
                   frozenset((finger["drain"], finger["source"])))
            device = groups.get(key)
            if device is None:
                finger["fingers"] = 1
                groups[key] = finger
                body.append(finger)
                continue
            device["fingers"] += 1
            if finger["drain"] == device["drain"]:
                device["ad"] += finger["ad"]
                device["pd"] += finger["pd"]
                device["as"] += finger["as"]
                device["ps"] += finger["ps"]
            else:
                device["ad"] += finger["as"]
                device["pd"] += finger["ps"]
                device["as"] += finger["ad"]
                device["ps"] += finger["pd"]
            continue

        # MIM capacitors as written, wiring capacitance kept for sorting
        if keyword.startswith("x"):
            check_kept_device(words, where)
            counts["kept"] += 1
            body.append(" ".join(words))
        elif keyword.startswith("c"):
            check_capacitor(words, where)
            counts["capacitors"] += 1
            wiring.append((*sorted(words[1:3]), words[3]))
        else:
            raise MergeError(f"{where}: unreadable line {statement!r}")
        nodes.update(words[1:3])

    if cell is None:
        raise MergeError(f"{path}: no .subckt")
    if not ended:
        raise MergeError(f"{path}: no .ends")
    if counts["fingers"] == 0:
        raise MergeError(f"{path}: no transistors")
    absent = [port for port in ports if port not in nodes]
    if absent:
        raise MergeError(f"{path}: ports {' '.join(absent)} are on no device")

    counts["transistors"] = len(groups)
    lines = [f"* {cell}, extracted by Magic, parallel fingers merged",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [transistor_line(item) if isinstance(item, dict) else item for item in body]

    # Sort and renumber the wiring capacitors
    # Magic writes them in hash order, which changes from run to run.
    lines += [f"C{index} {first} {second} {capacitance}"
              for index, (first, second, capacitance) in enumerate(sorted(wiring))]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", counts


def main(extracted, schematic, out):
    try:
        text = Path(extracted).read_text()
    except OSError as error:
        raise MergeError(f"extraction {extracted}: {error.strerror}") from None
    cell = next((line.split()[1] for line in text.splitlines()
                 if line.lower().startswith(".subckt ") and len(line.split()) > 1), None)
    if cell is None:
        raise MergeError(f"{extracted}: no .subckt")
    ports = schematic_ports(schematic, cell)
    merged, counts = merge(text, ports, extracted)
    Path(out).write_text(merged)
    print(f"{cell}: {counts['fingers']} fingers merged into {counts['transistors']} transistors, "
          f"{counts['kept']} MIM capacitors and {counts['capacitors']} wiring capacitors kept")
    print(f"{cell}: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice OUT.spice")
    try:
        main(*sys.argv[1:])
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}")
