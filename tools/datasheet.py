"""Datasheet from a sign-off run."""

import argparse
import csv
import datetime
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "boltmodepll" / "spec"
CELL_RUN = ROOT / "build" / "signoff" / "div23_cml"
LIMITS = ROOT / "signoff" / "boltmodepll.limits.toml"
CELL_LIMITS = ROOT / "signoff" / "div23_cml.limits.toml"
CONFIG = ROOT / "signoff" / "boltmodepll.toml"
PENDING = ROOT / "signoff" / "pending"
NETLIST = ROOT / "spice" / "pll.spice"
RTL = ROOT / "rtl" / "pll_ctrl.sv"
LAYOUT_DOC = ROOT / "doc" / "layout.md"
TEMPLATE = ROOT / "tools" / "datasheet.md.in"
OUTPUT = ROOT / "doc" / "datasheet.md"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CORNER_ORDER = ("typ", "slow", "fast", "slow_cold", "fast_hot")

# Benches whose figures come from models or logic, not from transistors
BENCH_LEVELS = {
    "model": "model",
    "budget": "model, estimate from device noise",
    "logic": "model and RTL",
    "reset": "RTL",
    "flow": "routed layout of pll_ctrl",
}
FIGURE_LEVELS = {
    "loop.settle_ns": "fitted oscillator and divider (model), schematic detector, pump, filter and bias",
    "loop.agreement_pct": "model against schematic",
}

PLL_PINS = {
    "ref_in": ("in", "200 MHz reference, CMOS levels"),
    "clk_out": ("out", "N × 200 MHz core clock onto the 200 fF spine"),
    "clk": ("out", "reference halved, 100 MHz, to pll_ctrl clk"),
    "fbclk": ("out", "feedback halved, to pll_ctrl fbclk"),
    "vctrl": ("analog", "control voltage on the loop filter, for observation only"),
    "phase_ok": ("out", "lock detector, to pll_ctrl phase_ok"),
    "in_lo": ("out", "vctrl above the window's low reserve, to pll_ctrl in_lo"),
    "in_hi": ("out", "vctrl below the window's high reserve, to pll_ctrl in_hi"),
    "bias_en": ("in", "bias enable, from pll_ctrl bias_en"),
    "vco_en": ("in", "oscillator, buffer and divider enable, from pll_ctrl vco_en"),
    "ring_a": ("in", "shorts ring A, from pll_ctrl ring_a"),
    "ring_b": ("in", "shorts ring B, from pll_ctrl ring_b"),
    "p0": ("in", "modulus bit 0 (N = 16 + p), from pll_ctrl p[0]"),
    "p1": ("in", "modulus bit 1, from pll_ctrl p[1]"),
    "p2": ("in", "modulus bit 2, from pll_ctrl p[2]"),
    "p3": ("in", "modulus bit 3, from pll_ctrl p[3]"),
    "code3": ("in", "pump current bit 3, from pll_ctrl cp_code[3]"),
    "code2": ("in", "pump current bit 2, from pll_ctrl cp_code[2]"),
    "code1": ("in", "pump current bit 1, from pll_ctrl cp_code[1]"),
    "code0": ("in", "pump current bit 0 (5 µA), from pll_ctrl cp_code[0]"),
    "hold": ("in", "both pump currents off, from pll_ctrl cp_hold"),
    "preset": ("in", "drives vctrl to vmid, from pll_ctrl preset"),
    "vdd": ("supply", "1.2 V (1.14 to 1.26 V)"),
    "vss": ("supply", "ground"),
}
CTRL_PINS = {
    "clk": "logic clock from pll clk",
    "fbclk": "counter clock from pll fbclk",
    "rst_n": "asynchronous reset, active low",
    "phase_ok": "from pll phase_ok, synchronised inside",
    "in_lo": "from pll in_lo, synchronised inside",
    "in_hi": "from pll in_hi, synchronised inside",
    "addr": "register address",
    "wdata": "register write data",
    "we": "register write strobe",
    "re": "register read strobe",
    "rdata": "register read data, valid the cycle after re",
    "bias_en": "to pll bias_en",
    "vco_en": "to pll vco_en",
    "ring_a": "to pll ring_a",
    "ring_b": "to pll ring_b",
    "p": "to pll p3 to p0, N − 16",
    "cp_code": "to pll code3 to code0",
    "cp_hold": "to pll hold",
    "preset": "to pll preset",
    "locked": "lock flag",
    "lol": "loss of lock, sticky",
    "no_mode": "no band reaches the target and locks inside the pump window, loop parked",
}

# Plots, each with the caption used when its PNG names no run of its own
PLOTS = [
    ("tuning.png", "Tuning curves", "Tuning curves of every band at the three corners."),
    ("lock_tr.png", "Lock transient", "Control voltage and phase error of the whole transistor loop after "
     "a 250 ps phase step."),
    ("phase_noise.png", "Phase noise by source", "Phase noise by source from the noise budget "
     "(make budget), an estimate from device noise."),
    ("div23_cml_layout.png", "div23_cml layout", "div23_cml as drawn by layout/div23_cml.tcl "
     "(make layout), described in doc/layout.md."),
    ("pll_ctrl_layout.png", "pll_ctrl layout", "pll_ctrl after the kit's OpenROAD flow."),
]


class DatasheetError(RuntimeError):
    pass


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} {path} is missing")
    text = path.read_text(encoding="utf-8")
    if not text.strip():
        raise DatasheetError(f"{what} {path} is empty")
    return text


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is garbled: {error}")


def read_table(path):
    """Rows of spec/table.md keyed by their description."""
    lines = [line.strip() for line in read_text(path, "table").splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not all(set(cell) <= {"-"} for cell in cells[1]):
        raise DatasheetError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")
    rows = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number} has {len(row)} cells, not {len(TABLE_HEADER)}")
        entry = dict(zip(TABLE_HEADER, row))
        if entry["Row"] in rows:
            raise DatasheetError(f"{path} lists {entry['Row']!r} twice")
        rows[entry["Row"]] = entry
    return rows


def parse_where(where, corners):
    """Corner and sample of a values.csv place such as 'slow' or 'slow sample 7'."""
    match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
    if not match or match.group(1) not in corners:
        raise DatasheetError(f"{where!r} is not a corner of {', '.join(corners)}")
    return match.group(1), int(match.group(2)) if match.group(2) else None


def read_values(path, specs, corners):
    """Figures of spec/values.csv by row, each with its corner, sample, value and netlist."""
    text = read_text(path, "values")
    reader = csv.reader(text.splitlines())
    header = next(reader)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path} header is {header}, not {VALUES_HEADER}")
    values = {}
    for number, record in enumerate(reader, start=2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number} has {len(record)} fields")
        name, where, value, unit, netlist = record
        if name not in specs:
            raise DatasheetError(f"{path} line {number}: {name!r} is no row of the specification")
        spec = specs[name]
        if unit != spec["unit"]:
            raise DatasheetError(f"{path} line {number}: {name} in {unit!r}, the specification's unit is "
                                 f"{spec['unit']!r}")
        corner, sample = parse_where(where, corners)
        if corner not in spec.get("corners", corners):
            raise DatasheetError(f"{path} line {number}: {name} has no {corner} corner in the specification")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {value!r} is not a number")
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {number}: {value!r} is not finite")
        values.setdefault(name, []).append(dict(where=where, corner=corner, sample=sample,
                                                value=number_value, netlist=netlist))
    return values


def margin(spec, value):
    """Distance to the nearer limit, negative when the value misses it."""
    found = []
    if "min" in spec:
        found.append(value - spec["min"])
    if "max" in spec:
        found.append(spec["max"] - value)
    if not found:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return min(found)


def worst(spec, entries):
    return min(entries, key=lambda entry: margin(spec, entry["value"]))


def check_against_table(spec, entries, table_row):
    """The table's worst figure and its place must agree with values.csv."""
    if table_row["Unit"] != spec["unit"]:
        raise DatasheetError(f"table gives {spec['name']} in {table_row['Unit']!r}, the specification's unit "
                             f"is {spec['unit']!r}")
    if not entries:
        if table_row["Worst"]:
            raise DatasheetError(f"table gives {spec['name']} a worst figure but values.csv has none")
        return
    try:
        stated = float(table_row["Worst"].replace("−", "-"))
    except ValueError:
        raise DatasheetError(f"table's worst figure of {spec['name']} is {table_row['Worst']!r}")
    lowest = margin(spec, worst(spec, entries)["value"])
    places = {entry["where"] for entry in entries if math.isclose(margin(spec, entry["value"]), lowest,
                                                                   rel_tol=1e-9, abs_tol=1e-12)}
    expected = worst(spec, entries)["value"]
    if not math.isclose(stated, expected, rel_tol=1e-3, abs_tol=1e-9):
        raise DatasheetError(f"table's worst {spec['name']} is {stated}, values.csv gives {expected}")
    if table_row["Where"] not in places:
        raise DatasheetError(f"table puts the worst {spec['name']} at {table_row['Where']!r}, values.csv at "
                             f"{' or '.join(sorted(places))}")


def number(value):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text.replace("-", "−")


def limit_text(spec, corners):
    unit = spec["unit"]
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])} {unit}"
    elif "min" in spec:
        text = f"at least {number(spec['min'])} {unit}"
    else:
        text = f"at most {number(spec['max'])} {unit}"
    if spec.get("corners", corners) != corners:
        text += f", at {' and '.join(spec['corners'])} only"
    return text


def corner_text(spec, entries):
    """Figure at one corner: the value, or the worst and the span over samples."""
    if not entries:
        return ""
    if len(entries) == 1:
        return number(entries[0]["value"])
    low = min(entry["value"] for entry in entries)
    high = max(entry["value"] for entry in entries)
    if "min" in spec and "max" in spec:
        return f"{number(low)} to {number(high)} ({len(entries)} samples)"
    return f"{number(worst(spec, entries)['value'])} (worst of {len(entries)} samples)"


def level_text(spec, entries, bench_cells, drawn):
    bench = spec["figure"].split(".")[0]
    if spec["figure"] in FIGURE_LEVELS:
        return FIGURE_LEVELS[spec["figure"]]
    if bench in BENCH_LEVELS:
        return BENCH_LEVELS[bench]
    netlists = sorted({entry["netlist"] for entry in entries}) or ["schematic"]
    extracted = [cell for cell in drawn if cell in bench_cells.get(bench, [])]
    text = " and ".join(netlists)
    if extracted and netlists == ["schematic"]:
        text += ", " + ", ".join(extracted) + " extracted"
    return text


def read_pending(path):
    rows = []
    for line in read_text(path, "pending list").splitlines():
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: {key} has no reason")
        rows.append((key, reason.strip()))
    return rows


def pending_for(name, pending, design):
    keys = {name, f"{design}:spec:{name}", f"{design}:spec:*"}
    return [reason for key, reason in pending if key in keys]


def subckt_ports(text, name):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE):
            words = line.split()[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word for word in words if "=" not in word]
    raise DatasheetError(f"no .subckt {name} in {NETLIST}")


def module_ports(text):
    """Direction, width and name of each port in the module header."""
    header = re.search(r"module\s+pll_ctrl\s*\((.*?)\);", text, re.DOTALL)
    if not header:
        raise DatasheetError(f"no module pll_ctrl in {RTL}")
    ports = []
    for match in re.finditer(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header.group(1)):
        ports.append((match.group(1), int(match.group(2)) + 1 if match.group(2) else 1, match.group(3)))
    return ports


def pin_tables():
    ports = subckt_ports(read_text(NETLIST, "netlist"), "pll")
    missing = [port for port in ports if port not in PLL_PINS]
    stale = [port for port in PLL_PINS if port not in ports]
    if missing or stale:
        raise DatasheetError(f"pll ports and the datasheet disagree: undescribed {missing}, gone {stale}")
    lines = ["Analog macro `pll`, in the order of its subcircuit:", "",
             "| Pin | Direction | Function |", "|---|---|---|"]
    lines += [f"| {port} | {PLL_PINS[port][0]} | {PLL_PINS[port][1]} |" for port in ports]

    # Describe the logic's ports
    ports = module_ports(read_text(RTL, "RTL"))
    names = [name for _, _, name in ports]
    missing = [name for name in names if name not in CTRL_PINS]
    stale = [name for name in CTRL_PINS if name not in names]
    if missing or stale:
        raise DatasheetError(f"pll_ctrl ports and the datasheet disagree: undescribed {missing}, gone {stale}")
    lines += ["", "Control logic `pll_ctrl`:", "", "| Pin | Direction | Width | Function |", "|---|---|---|---|"]
    short = {"input": "in", "output": "out"}
    lines += [f"| {name} | {short[direction]} | {width} | {CTRL_PINS[name]} |" for direction, width, name in ports]
    return "\n".join(lines)


def conditions_table(limits):
    lines = ["| Corner | Process | vdd | Temperature | Resistors, capacitors, HBT |", "|---|---|---|---|---|"]
    for corner in limits["corner"]:
        passives = [corner.get(key, "typical") for key in ("res", "cap", "hbt")]
        passives = passives[0] if len(set(passives)) == 1 else ", ".join(passives)
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} V | "
                     f"{number(corner['temp'])} °C | {passives} |")
    return "\n".join(lines)


def row_table(specs, corners, values, table, pending, bench_cells, drawn, design):
    """One line per row of the specification, none left out."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Bench | Level | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for spec in specs.values():
        entries = values.get(spec["name"], [])
        table_row = table.get(spec["about"])
        if table_row is not None:
            check_against_table(spec, entries, table_row)
        elif entries:
            raise DatasheetError(f"values.csv has {spec['name']} but table.md does not list it")

        # Take the run's status, then the open item
        if table_row is None:
            status = "not in this run"
        else:
            status = table_row["Status"].replace(" on the schematic", "")
        if spec.get("stretch") and "stretch" not in status:
            status += " (stretch)"
        if pending_for(spec["name"], pending, design):
            status += ", open item"

        row_corners = spec.get("corners", corners)
        figures = []
        for corner in corners:
            here = [entry for entry in entries if entry["corner"] == corner]
            if corner not in row_corners:
                figures.append("")
            else:
                figures.append(corner_text(spec, here) or "not measured")
        bench = spec["figure"].split(".")[0]
        level = level_text(spec, entries, bench_cells, drawn) if entries else ""
        about = spec["about"][0].lower() + spec["about"][1:]
        lines.append(f"| {spec['name']}: {about} | {limit_text(spec, corners)} | " + " | ".join(figures)
                     + f" | {bench} | {level} | {status} |")
    return "\n".join(lines)


def power_text(specs, values):
    entries = values.get("power", [])
    if "power" not in specs:
        raise DatasheetError("the specification has no power row")
    if not entries:
        return "Power was not measured in this run (loop bench, ten transistor cycles in lock at typ)."
    value = entries[0]["value"]
    return (f"The whole loop in lock draws {number(value)} mW at typ (loop bench, ten transistor cycles with "
            f"clk_out on 200 fF), {number(value / 1.2)} mA from 1.2 V, against the specification's "
            f"{number(specs['power']['max'])} mW.")


def cell_figures(folder):
    """Area, wiring and cml_fmax from div23_cml's own sign-off run, where there is one."""
    folder = pathlib.Path(folder)
    found = {}
    report = folder / "report.json"
    if report.is_file():
        try:
            figures = json.loads(report.read_text()).get("figures", {})
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report} is garbled: {error}")
        for key, value in figures.items():
            if key.endswith("area_um2"):
                found["area"] = value
            elif key.endswith("wiring_fF"):
                found["wiring"] = value
    values_path = folder / "spec" / "values.csv"
    if values_path.is_file():
        limits = read_toml(CELL_LIMITS)
        specs = {spec["name"]: spec for spec in limits["spec"]}
        corners = [corner["name"] for corner in limits["corner"]]
        found["fmax"] = read_values(values_path, specs, corners).get("cml_fmax", [])
    return found


def area_text(folder):
    found = cell_figures(folder)
    lines = []
    if "area" in found:
        source = f"signoff run of signoff/div23_cml.toml in {display(folder)}"
        area = found["area"]
    else:
        match = re.search(r"The area is ([\d,.]+) µm²", read_text(LAYOUT_DOC, "layout notes"))
        if not match:
            raise DatasheetError(f"no area in this run and none in {LAYOUT_DOC}")
        area = float(match.group(1).replace(",", ""))
        source = "doc/layout.md, since this run has no report of signoff/div23_cml.toml"
    lines.append(f"div23_cml, the one drawn analog cell, covers {area:,.1f} µm² ({source}). Area is reported "
                 f"only. The other analog cells are schematics with no layout yet.")
    if "wiring" in found:
        lines.append(f"Extraction adds {number(found['wiring'])} fF of wiring to the cell.")
    if found.get("fmax"):
        figures = ", ".join(f"{number(entry['value'])} GHz at {entry['where']}" for entry in found["fmax"])
        lines.append(f"On its own, extracted, it divides by 2 and by 3 up to {figures} (cml_fmax, at least "
                     f"6.6 GHz).")
    else:
        lines.append("Its own row, cml_fmax (at least 6.6 GHz on the extracted cell), is not in a run given to "
                     "the generator, and doc/cml.md records its design runs.")
    return " ".join(lines)


def png_text(path):
    """Uncompressed text chunks of a PNG as a dict (matplotlib writes iTXt for text beyond latin-1)."""
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path} is not a PNG")
    chunks = {}
    position = 8
    while position + 8 <= len(data):
        length = int.from_bytes(data[position:position + 4], "big")
        kind = data[position + 4:position + 8]
        body = data[position + 8:position + 8 + length]
        if kind == b"tEXt" and b"\0" in body:
            key, _, text = body.partition(b"\0")
            chunks[key.decode("latin-1")] = text.decode("latin-1")
        elif kind == b"iTXt" and b"\0" in body:
            key, _, rest = body.partition(b"\0")
            if rest[:1] == b"\0":
                text = rest[2:].split(b"\0", 2)[-1]
                chunks[key.decode("latin-1")] = text.decode("utf-8")
        if kind == b"IEND":
            break
        position += 12 + length
    return chunks


def plot_section(doc):
    lines = []
    for name, title, caption in PLOTS:
        path = doc / name
        if path.is_file():
            caption = png_text(path).get("Description", caption)
        else:
            caption += " Not in this tree yet."
        lines += [f"### {title}", "", f"![{title}]({name})", "", caption, ""]
    return "\n".join(lines).rstrip()


def open_items(pending):
    lines = ["| Item | Reason |", "|---|---|"]
    for key, reason in pending:
        lines.append(f"| {key} | {reason.replace('|', '/')} |")
    return "\n".join(lines)


def display(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def provenance(folder, commit):
    """What the run folder says about itself."""
    folder = pathlib.Path(folder)
    table_time = datetime.datetime.fromtimestamp((folder / "table.md").stat().st_mtime, datetime.timezone.utc)
    report = folder.parent / "report.json"
    if report.is_file():
        try:
            verdict = json.loads(report.read_text()).get("verdict")
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report} is garbled: {error}")
        kind = f"a whole signoff run (verdict {verdict})"
    else:
        benches = sorted(path.name for path in folder.iterdir() if path.is_dir())
        kind = f"a signoff sim of {', '.join(benches)} alone (no report.json beside it)"
    if commit:
        made = f"on commit {commit} (given to the generator; the run folder records no commit)"
    else:
        made = "on a commit that the run folder does not record"
    # name the run by configuration and commit, never by the folder of the machine it ran on
    config = f"signoff/{folder.parent.name}.toml"
    return (f"Generated by tools/datasheet.py from a run of {config}: {kind}, {made}. Its table was "
            f"written at {table_time:%Y-%m-%d %H:%M} UTC. Edit tools/datasheet.md.in or the generator, "
            f"not this file.")


def drawn_cells(folder):
    cells = pathlib.Path(folder).parent / "cells"
    return sorted(path.name for path in cells.iterdir() if path.is_dir()) if cells.is_dir() else []


def build(folder, cell_folder, commit=None):
    # Read the specification, then the run against it
    folder = pathlib.Path(folder)
    limits = read_toml(LIMITS)
    config = read_toml(CONFIG)
    design = CONFIG.stem
    corners = [corner["name"] for corner in limits["corner"]]
    corners = sorted(corners, key=lambda name: CORNER_ORDER.index(name) if name in CORNER_ORDER else 99)
    specs = {spec["name"]: spec for spec in limits["spec"]}
    table = read_table(folder / "table.md")
    values = read_values(folder / "values.csv", specs, corners)
    unknown = [about for about in table if about not in {spec["about"] for spec in specs.values()}]
    if unknown:
        raise DatasheetError(f"table.md lists rows that the specification lacks: {unknown}")
    pending = read_pending(PENDING)
    bench_cells = {bench["name"]: bench.get("cell", []) for bench in config.get("bench", [])}

    # Fill the template
    parts = {
        "PROVENANCE": provenance(folder, commit),
        "PINS": pin_tables(),
        "CONDITIONS": conditions_table(limits),
        "ROWS": row_table(specs, corners, values, table, pending, bench_cells, drawn_cells(folder), design),
        "POWER": power_text(specs, values),
        "AREA": area_text(cell_folder),
        "OPEN": open_items(pending),
        "PLOTS": plot_section(OUTPUT.parent),
    }
    text = read_text(TEMPLATE, "template")
    markers = set(re.findall(r"@@(\w+)@@", text))
    if markers != set(parts):
        raise DatasheetError(f"template markers {sorted(markers)} do not match {sorted(parts)}")
    for key, value in parts.items():
        text = text.replace(f"@@{key}@@", value)
    return text


def main():
    parser = argparse.ArgumentParser(description="write doc/datasheet.md from a sign-off run")
    parser.add_argument("run", nargs="?", default=str(RUN), help="spec folder of the run")
    parser.add_argument("--cell-run", default=str(CELL_RUN), help="run folder of signoff/div23_cml.toml")
    parser.add_argument("--commit", default="", help="commit of the run, where known")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args()
    print(f"datasheet: reading {arguments.run}", flush=True)
    try:
        text = build(arguments.run, arguments.cell_run, arguments.commit or None)
    except (DatasheetError, OSError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
    pathlib.Path(arguments.out).write_text(text, encoding="utf-8")
    print(f"datasheet: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
