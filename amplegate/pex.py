# Own RC extraction and level check

import argparse
import itertools
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .function import Device, Parallel, Series, parse

KIT = "ihp-sg13g2"
LEVEL_SHARE = 0.10
MAGIC_GUARD_SECONDS = 600
NGSPICE_GUARD_SECONDS = 600
MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class ExtractionError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise ExtractionError(f"PDK_ROOT ({root!r}) holds no {KIT} kit")
    return Path(root) / KIT


_MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ puts "NO CELL {cell}"; quit -noprompt }}
load {cell}
select top cell
extract path {folder}
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {folder}/{cell}.magic.spice
puts "EXTRACTION DONE"
quit -noprompt
"""


def tie_wells(text, cell):
    """Put the tapless cell's well and substrate on the rails that the row's TAP ties them to."""
    lines = text.splitlines()
    header = [n for n, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or not ends or ends[-1] < header[0]:
        raise ExtractionError(f"{cell}: the extracted netlist has no single .subckt {cell} ... .ends")
    ports = lines[header[0]].split()[2:]
    if not {"VDD", "VSS"} <= set(ports):
        raise ExtractionError(f"{cell}: the extracted netlist lacks the VDD or VSS port")

    tied, devices = [], 0
    for line in lines[header[0] + 1:ends[-1]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            tied.append(line)
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices += 1
        words = [_rail(word) for word in words]
        tied.append(" ".join(words))
    if devices == 0:
        raise ExtractionError(f"{cell}: the extracted netlist holds no transistor")
    body = [f"* {cell}: Magic RC extraction, with the well and substrate tied to VDD and VSS",
            lines[header[0]], *tied, ".ends", ""]
    return "\n".join(body), ports, devices


def _rail(word):
    if re.fullmatch(r"w_n?\d+_n?\d+(\.t\d+)?#?", word):
        return "VDD"
    if word in ("sub", "VSUBS", "sub#"):
        return "VSS"
    return word


def extract(cell, gds, folder):
    """RC netlist of one cell: (path, ports, transistors, resistors)."""
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise ExtractionError(f"{cell}: no layout at {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{cell}.tcl"
    script.write_text(_MAGIC_SCRIPT.format(gds=gds, cell=cell, folder=folder))
    rc = kit_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                             cwd=folder, capture_output=True, text=True, timeout=MAGIC_GUARD_SECONDS)
    except FileNotFoundError:
        raise ExtractionError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"{cell}: magic did not finish in {MAGIC_GUARD_SECONDS} s") from None
    (folder / f"{cell}.magic.log").write_text(run.stdout + run.stderr)
    output = folder / f"{cell}.magic.spice"
    if "EXTRACTION DONE" not in run.stdout or not output.is_file():
        raise ExtractionError(f"{cell}: magic stopped before writing its netlist; see {folder}/{cell}.magic.log")
    text, ports, devices = tie_wells(output.read_text(), cell)
    resistors = sum(1 for line in text.splitlines() if line[:1] in "Rr")
    if resistors == 0:
        raise ExtractionError(f"{cell}: the extraction holds no wire resistance")
    path = folder / f"{cell}.spice"
    path.write_text(text)
    return path, ports, devices, resistors


# Logic levels

def conducts(network, levels, closed_by):
    if isinstance(network, Device):
        return levels[network.gate] == closed_by
    results = [conducts(part, levels, closed_by) for part in network.parts]
    return all(results) if isinstance(network, Series) else any(results)


def expected_outputs(function, inputs):
    """Output levels of a static cell for one input vector, from its networks."""
    levels = dict(inputs)
    for stage in function.stages:
        down, up = conducts(stage.pull_down, levels, 1), conducts(stage.pull_up, levels, 0)
        if down == up:
            raise ExtractionError(f"{function.name}: networks of {stage.output} are not complementary at {inputs}")
        levels[stage.output] = 0 if down else 1
    return {output: levels[output] for output in function.outputs}


def judge(expected, measured, vdd):
    """Misses of one vector: each output must lie within 10% of its rail."""
    misses = []
    for output, level in expected.items():
        if output not in measured:
            misses.append(f"{output} was not measured")
            continue
        target = vdd if level else 0.0
        if abs(measured[output] - target) > LEVEL_SHARE * vdd:
            misses.append(f"{output} = {measured[output]:.4f} V, expected {target:.2f} V")
    return misses


def corners(path="signoff/amplegate.limits.toml"):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no limits file")
    data = tomllib.loads(path.read_text())
    found = data.get("corner") or []
    if not found:
        raise ExtractionError(f"{path}: no [[corner]]")
    return found


def spiceinit(folder):
    """The kit's .spiceinit with one ngspice thread first and its variables written out."""
    kit = kit_root()
    source = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise ExtractionError(f"the kit has no {source}")
    text = source.read_text().replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT", str(kit.parent))
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n" + text)


_NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def levels_deck(cell, netlist, ports, function, corner, vectors):
    kit = kit_root()
    section = MODEL_SECTIONS.get(corner["process"])
    if section is None:
        raise ExtractionError(f"corner {corner['name']}: no MOS model section for process {corner['process']!r}")
    vdd = float(corner["vdd"])
    lines = [f"* {cell} levels at {corner['name']}",
             f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {section}",
             f".temp {corner['temp']}", f".include {netlist}",
             f"xdut {' '.join(ports)} {cell}", f"vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    lines += [f"v{name} {name} 0 0" for name in function.inputs]
    lines += [".control"]
    for number, vector in enumerate(vectors):
        lines += [f"alter v{name} dc={vdd * level}" for name, level in vector.items()]
        lines.append("op")
        lines += [f"echo level {number} {output} $&v({output})" for output in function.outputs]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_levels(text, count, outputs):
    found = {}
    for number, output, value in re.findall(rf"^level (\d+) (\S+) ({_NUMBER})\s*$", text, re.M):
        found.setdefault(int(number), {})[output] = float(value)
    missing = [number for number in range(count) if set(found.get(number, {})) != set(outputs)]
    if missing:
        raise ExtractionError(f"ngspice printed no level for vector {missing[0]}")
    return found


def check_levels(cell, function_string, netlist, ports, folder, limits="signoff/amplegate.limits.toml"):
    """Every input vector at every corner: (corner, vector, misses) rows."""
    function = parse(function_string)
    vectors = [dict(zip(function.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(function.inputs))]
    rows = []
    for corner in corners(limits):
        run_folder = Path(folder) / corner["name"]
        run_folder.mkdir(parents=True, exist_ok=True)
        spiceinit(run_folder)
        deck = run_folder / f"{cell}.levels.sp"
        deck.write_text(levels_deck(cell, Path(netlist).resolve(), ports, function, corner, vectors))
        try:
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder, capture_output=True, text=True,
                                 timeout=NGSPICE_GUARD_SECONDS)
        except FileNotFoundError:
            raise ExtractionError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise ExtractionError(f"{cell}: ngspice did not finish at {corner['name']}") from None
        (run_folder / f"{cell}.levels.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.M):
            raise ExtractionError(f"{cell}: ngspice failed at {corner['name']}; see {run_folder}/{cell}.levels.log")
        measured = read_levels(run.stdout, len(vectors), function.outputs)
        for number, vector in enumerate(vectors):
            misses = judge(expected_outputs(function, vector), measured[number], float(corner["vdd"]))
            rows.append((corner["name"], vector, measured[number], misses))
    return rows


def main(argv=None):
    from .library import load

    parser = argparse.ArgumentParser(prog="amplegate-pex", description="Own RC extraction and level check")
    parser.add_argument("--cells", default="library/cells.toml")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/pex")
    arguments = parser.parse_args(argv)

    failed = 0
    for entry in load(arguments.cells):
        if entry.role != "logic":
            continue
        try:
            folder = Path(arguments.out) / entry.name
            netlist, ports, devices, resistors = extract(entry.name, Path(arguments.gds) / f"{entry.name}.gds", folder)
            print(f"{entry.name}: {devices} transistor fingers, {resistors} wire resistors in {netlist}")
            for corner, vector, measured, misses in check_levels(entry.name, entry.function, netlist, ports, folder):
                state = "miss" if misses else "ok"
                shown = " ".join(f"{name}={level}" for name, level in vector.items())
                values = " ".join(f"{name}={value:.3f} V" for name, value in measured.items())
                print(f"  {corner:18} {shown:24} {values:20} {state} {'; '.join(misses)}")
                failed += bool(misses)
        except ExtractionError as error:
            print(f"{entry.name}: {error}")
            failed += 1
    print(f"level check: {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
