#!/usr/bin/env python3
"""Stohold model parameters"""

import json
import math
import sys
from pathlib import Path

# The main pump's codes, 16 to 47 quarter units, and the 3-bit pump's, four quarter units apart
CODES = 32
OLD_CODES = 8
BANDS = 8

# name: (lowest allowed value, whether the lowest is excluded)
SCALARS = {
    "vdd": (0.0, True),
    "temp": (-273.15, True),
    "fref": (0.0, True),
    "r1": (0.0, True),
    "c1": (0.0, True),
    "c2": (0.0, True),
    "ccl": (0.0, True),
    "alpha": (0.0, True),
    "q_main": (None, False),
    "q_comp": (None, False),
    "t_reset": (0.0, False),
    "t_cut": (0.0, True),
    "gcl": (0.0, True),
    "leak": (None, False),
    "vcm": (0.0, True),
    "div_delay": (0.0, False),
}
TABLES = ("icp", "ota", "bands")
TEXTS = {"corner": True, "source": False}

# include constants, in their order
CONSTANTS = ("fref", "vdd", "r1", "c1", "c2", "ccl", "alpha", "q_main", "q_comp",
             "t_reset", "t_cut", "gcl", "leak", "vcm", "div_delay")


class ParamsError(ValueError):
    pass


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError(f"{where} is {value}, not finite")
    return value


def numbers(values, where, length=None):
    if not isinstance(values, list):
        raise ParamsError(f"{where} is not a list")
    if length is not None and len(values) != length:
        raise ParamsError(f"{where} has {len(values)} entries, not {length}")
    return [number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def curve(table, x_name, y_name, where):
    """A table of two equal lists whose first rises strictly."""
    if not isinstance(table, dict):
        raise ParamsError(f"{where} is not an object")
    extra = set(table) - {x_name, y_name}
    if extra:
        raise ParamsError(f"{where} has unknown keys {sorted(extra)}")
    for name in (x_name, y_name):
        if name not in table:
            raise ParamsError(f"{where} has no {name}")
    x = numbers(table[x_name], f"{where}.{x_name}")
    y = numbers(table[y_name], f"{where}.{y_name}", len(x))
    if len(x) < 2:
        raise ParamsError(f"{where} has fewer than two points")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise ParamsError(f"{where}.{x_name} does not rise strictly")
    return {x_name: x, y_name: y}


def validate(params):
    """Check a parameter set and return it with every number as a float."""
    if not isinstance(params, dict):
        raise ParamsError("parameters are not an object")
    known = set(SCALARS) | set(TABLES) | set(TEXTS)
    extra = set(params) - known
    if extra:
        raise ParamsError(f"unknown keys {sorted(extra)}")
    missing = [name for name in (*SCALARS, *TABLES) if name not in params]
    missing += [name for name, required in TEXTS.items() if required and name not in params]
    if missing:
        raise ParamsError(f"missing keys {missing}")

    # check the texts
    result = {}
    for name in TEXTS:
        if name in params:
            if not isinstance(params[name], str) or not params[name].strip():
                raise ParamsError(f"{name} is {params[name]!r}, not a text")
            result[name] = params[name]

    # check the scalars against their lower bounds
    for name, (lowest, strict) in SCALARS.items():
        value = number(params[name], name)
        if lowest is not None and (value < lowest or (strict and value == lowest)):
            raise ParamsError(f"{name} is {value}, out of range")
        result[name] = value

    # check the pump currents
    result["icp"] = numbers(params["icp"], "icp")
    if len(result["icp"]) not in (CODES, OLD_CODES):
        raise ParamsError(f"icp has {len(result['icp'])} entries, not {CODES} (or {OLD_CODES} for the 3-bit pump)")
    if any(value <= 0 for value in result["icp"]):
        raise ParamsError("icp holds a current that is not positive")

    # check the OTA and tuning tables
    result["ota"] = curve(params["ota"], "vcl", "amps", "ota")
    # A band that was not measured is null, and at least one band must be there.
    if not isinstance(params["bands"], list) or len(params["bands"]) != BANDS:
        raise ParamsError(f"bands is not a list of {BANDS} tables")
    result["bands"] = [None if table is None else curve(table, "volts", "hz", f"bands[{band}]")
                       for band, table in enumerate(params["bands"])]
    if all(table is None for table in result["bands"]):
        raise ParamsError("bands holds no table")
    for band, table in enumerate(result["bands"]):
        if table is not None and any(value <= 0 for value in table["hz"]):
            raise ParamsError(f"bands[{band}].hz holds a frequency that is not positive")
    return result


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from None
    return validate(params)


def real(value):
    """A real literal for SystemVerilog, in parentheses when negative."""
    text = f"{float(value):.12g}"
    if "." not in text and "e" not in text:
        text += ".0"
    return f"({text})" if value < 0 else text


def segments(x, y, name, indent):
    """If-else chain of the straight lines through a table, the end ones extended."""
    lines = []
    last = len(x) - 2
    for index in range(last + 1):
        slope = (y[index + 1] - y[index]) / (x[index + 1] - x[index])
        line = f"{name} = {real(y[index])} + ({real(slope)}) * (volts - {real(x[index])});"
        if index == 0 and last == 0:
            lines.append(f"{indent}{line}")
        elif index == 0:
            lines.append(f"{indent}if (volts < {real(x[1])}) {line}")
        elif index < last:
            lines.append(f"{indent}else if (volts < {real(x[index + 1])}) {line}")
        else:
            lines.append(f"{indent}else {line}")
    return lines


def render(params):
    params = validate(params)
    if len(params["icp"]) != CODES:
        raise ParamsError(f"the model's controller sets every one of the {CODES} pump codes, and icp has "
                          f"{len(params['icp'])}")
    source = params.get("source", "")
    lines = [f"// Generated by model/params.py for the {params['corner']} corner; do not edit",
             f"// vdd {params['vdd']:g} V, temperature {params['temp']:g} C"]
    if source:
        lines.append(f"// source: {source}")
    lines.append("")

    # write the constants
    for name in CONSTANTS:
        lines.append(f"localparam real P_{name.upper()} = {real(params[name])};")
    lines.append("")

    # write the pump current by code
    lines += ["function automatic real icp_amps(input integer code);",
              "  case (code)"]
    for code, amps in enumerate(params["icp"]):
        lines.append(f"    {code}: icp_amps = {real(amps)};")
    lines += ["    default: icp_amps = 0.0;",
              "  endcase",
              "endfunction",
              ""]

    # write the tuning curves
    lines += ["function automatic real tune_hz(input integer band, input real volts);",
              "  real hz;",
              "  begin",
              "    case (band)"]
    for band, table in enumerate(params["bands"]):
        lines.append(f"      {band}: begin")
        if table is None:
            lines += ["        hz = 0.0;",
                      f'        $fatal(1, "band {band} has no tuning table in this parameter set");']
        else:
            lines += segments(table["volts"], table["hz"], "hz", "        ")
        lines.append("      end")
    lines += ["      default: hz = 0.0;",
              "    endcase",
              "    tune_hz = (hz > 0.0) ? hz : 0.0;",
              "  end",
              "endfunction",
              ""]

    # write the OTA current
    vcl, amps = params["ota"]["vcl"], params["ota"]["amps"]
    lines += ["function automatic real ota_amps(input real vcl);",
              "  real volts;",
              "  begin",
              "    volts = vcl;",
              f"    if (volts <= {real(vcl[0])}) ota_amps = {real(amps[0])};",
              f"    else if (volts >= {real(vcl[-1])}) ota_amps = {real(amps[-1])};",
              "    else begin"]
    lines += segments(vcl, amps, "ota_amps", "      ")
    lines += ["    end",
              "  end",
              "endfunction"]
    return "\n".join(lines) + "\n"


def write_svh(params, path):
    Path(path).write_text(render(params))


def main(argv):
    if len(argv) != 3:
        print("usage: params.py PARAMS.json OUT.svh", file=sys.stderr)
        return 2
    try:
        params = load(argv[1])
        write_svh(params, argv[2])
    except ParamsError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    print(f"params: wrote {argv[2]} for the {params['corner']} corner")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
