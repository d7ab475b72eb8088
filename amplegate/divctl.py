# Divider-control functional check

import argparse
import fnmatch
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
RTL = REPOSITORY / "block" / "divctl" / "divctl.v"
LOGIC = REPOSITORY / "block" / "divctl" / "divctl_logic.v"
CELLS = REPOSITORY / "views" / "verilog"

SHORTEST = 2
LONGEST = 31
RESET_CYCLES = 2
PERIODS = 3

# N of the cases that assert RESET_B in every cycle of a period
RESET_POSITIONS = (2, 7, 31)

VECTORS = "divctl.vec"
TESTBENCH = "divctl_tb.v"
SIMULATION = "divctl.vvp"
COMPILE_GUARD_SECONDS = 60
SIMULATION_GUARD_SECONDS = 300

# Inputs change with CLK low, half a cycle from either rising edge, so the zero-delay models
# see no race. TC and MOD are sampled 2 ns into the half cycle before each rising edge and
# 2 ns after it.
TESTBENCH_TEXT = """\
// Divider-control testbench
`timescale 1ns/1ps
module divctl_tb;

  reg        CLK = 1'b0;
  reg        RESET_B = 1'b1;
  reg  [4:0] P = 5'd0;
  wire       TC;
  wire       MOD;

  divctl dut (.CLK(CLK), .RESET_B(RESET_B), .P(P), .TC(TC), .MOD(MOD));

  reg [8*4096-1:0] path;
  integer file;
  integer found;
  integer cycle;
  integer reset_b;
  integer p;
  reg tc_before;
  reg mod_before;

  initial begin
    // Open the vectors
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("error no +vectors= argument");
      $finish(0);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error cannot open %0s", path);
      $finish(0);
    end

    // Run one CLK cycle per vector
    cycle = 0;
    found = $fscanf(file, "%d %d\\n", reset_b, p);
    while (found == 2) begin
      RESET_B = reset_b;
      P = p;
      #2 tc_before = TC;
      mod_before = MOD;
      #3 CLK = 1'b1;
      #2 $display("cycle %0d %0d %0d %b %b %b %b", cycle, RESET_B, P, tc_before, mod_before, TC, MOD);
      #3 CLK = 1'b0;
      cycle = cycle + 1;
      found = $fscanf(file, "%d %d\\n", reset_b, p);
    end

    // Report the end
    if (!$feof(file))
      $display("error unreadable vector after cycle %0d", cycle);
    $display("done %0d", cycle);
    $finish(0);
  end

endmodule
"""

CYCLE_LINE = re.compile(r"cycle (\d+) ([01]) (\d+) ([01xz]) ([01xz]) ([01xz]) ([01xz])")
DONE_LINE = re.compile(r"done (\d+)")


class CheckError(Exception):
    pass


# Reference model

class Divider:
    """divctl as the block is specified, stepped one CLK cycle at a time."""

    def __init__(self):
        self.drive(0, 0)

    def drive(self, reset_b, p):
        """Apply RESET_B and P with CLK low. RESET_B low clears the counter at once."""
        self.reset_b, self.p = reset_b, p
        if not reset_b:
            self.length = None
            self.position = 0
            self.edge = None
            self.tc = 0

    def clock(self):
        """One rising CLK edge."""
        if not self.reset_b:
            return
        self.edge = 0 if self.edge is None else self.edge + 1
        if self.length is None or self.position == self.length - 1:
            if not SHORTEST <= self.p <= LONGEST:
                raise ValueError(f"P = {self.p} is loaded at edge {self.edge}, and N must lie "
                                 f"from {SHORTEST} to {LONGEST}")
            self.tc = int(self.length is not None)
            self.length = self.p
            self.position = 0
        else:
            self.position += 1
            self.tc = 0

    def outputs(self):
        """TC and MOD."""
        if self.length is None:
            return self.tc, 1
        return self.tc, int(self.position < (self.length + 1) // 2)


# Cases

@dataclass(frozen=True)
class Case:
    name: str
    inputs: tuple   # (RESET_B, P) of each cycle


@dataclass(frozen=True)
class Cycle:
    case: str
    index: int      # cycle within the case
    reset_b: int
    p: int
    edge: int | None    # rising edge of this cycle counted from the release of RESET_B
    before: tuple   # TC and MOD before the rising edge
    after: tuple    # TC and MOD after it


def reset(p, cycles=RESET_CYCLES):
    return [(0, p)] * cycles


def run(p, cycles):
    return [(1, p)] * cycles


def mirror(n):
    return SHORTEST + LONGEST - n


def cases():
    found = []
    lengths = range(SHORTEST, LONGEST + 1)

    # Edges 0 to N + 1 and 0 to 3N + 1 from reset
    for n in lengths:
        found.append(Case(f"first_period_n{n}", tuple(reset(n) + run(n, n + 2))))
    for n in lengths:
        found.append(Case(f"periods_n{n}", tuple(reset(n) + run(n, PERIODS * n + 2))))

    # Change P inside the second period, so that it must wait for the reload at edge 2A
    for old in lengths:
        for new in lengths:
            if old == new:
                continue
            change = old + max(1, old // 2)
            stimulus = reset(old) + run(old, change) + run(new, 2 * old + 2 * new + 2 - change)
            found.append(Case(f"change_n{old}_to_n{new}", tuple(stimulus)))

    # Reset inside the second period, with a new P loaded at the release
    for n in lengths:
        other = mirror(n)
        stimulus = reset(n) + run(n, n + n // 2 + 1) + reset(other) + run(other, 2 * other + 2)
        found.append(Case(f"reset_mid_n{n}_to_n{other}", tuple(stimulus)))

    # Reset in every cycle of a period
    for n in RESET_POSITIONS:
        for position in range(n):
            stimulus = reset(n) + run(n, n + position + 1) + reset(n) + run(n, 2 * n + 2)
            found.append(Case(f"reset_in_cycle{position}_n{n}", tuple(stimulus)))

    # Every count from 31 down to 1, twice
    found.append(Case(f"every_count_n{LONGEST}", tuple(reset(LONGEST) + run(LONGEST, 2 * LONGEST + 2))))
    return found


def select(every, pattern):
    chosen = [case for case in every if fnmatch.fnmatchcase(case.name, pattern)]
    if not chosen:
        raise CheckError(f"no case matches {pattern!r}, so nothing would be checked")
    return chosen


def expect(chosen):
    """Model outputs of every cycle of the chosen cases, run back to back."""
    model = Divider()
    cycles = []
    for case in chosen:
        if not case.inputs or case.inputs[0][0] != 0:
            raise ValueError(f"{case.name}: a case must begin with RESET_B low")
        for index, (reset_b, p) in enumerate(case.inputs):
            model.drive(reset_b, p)
            before = model.outputs()
            model.clock()
            cycles.append(Cycle(case.name, index, reset_b, p, model.edge, before, model.outputs()))
    return cycles


def write_vectors(cycles, path):
    path.write_text("".join(f"{cycle.reset_b} {cycle.p}\n" for cycle in cycles))


# Simulation output

@dataclass(frozen=True)
class Seen:
    before: tuple
    after: tuple


def parse(text, cycles):
    """Sampled TC and MOD of every cycle from the testbench output."""
    seen = []
    done = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"simulation output line {number}"
        if done is not None:
            raise CheckError(f"{where}: {line!r} comes after the done line")
        if match := CYCLE_LINE.fullmatch(line):
            index, reset_b, p = (int(match[group]) for group in (1, 2, 3))
            if index != len(seen):
                raise CheckError(f"{where}: cycle {index} where cycle {len(seen)} was due")
            if index >= len(cycles):
                raise CheckError(f"{where}: cycle {index} is beyond the {len(cycles)} vectors")
            if (reset_b, p) != (cycles[index].reset_b, cycles[index].p):
                raise CheckError(f"{where}: cycle {index} applied RESET_B {reset_b} P {p}, "
                                 f"where the vector holds RESET_B {cycles[index].reset_b} P {cycles[index].p}")
            seen.append(Seen((match[4], match[5]), (match[6], match[7])))
        elif match := DONE_LINE.fullmatch(line):
            done = int(match[1])
        elif line.startswith("error "):
            raise CheckError(f"{where}: the testbench reports {line[6:]!r}")
        else:
            raise CheckError(f"{where}: unexpected {line!r}")
    if done is None:
        raise CheckError(f"the simulation ended after {len(seen)} of {len(cycles)} cycles without its done line")
    if done != len(seen) or done != len(cycles):
        raise CheckError(f"the testbench ran {done} cycles and printed {len(seen)}, of {len(cycles)} vectors")
    return seen


# Comparison

@dataclass(frozen=True)
class Mismatch:
    cycle: Cycle
    sample: str     # "before" or "after" the rising edge
    expected: tuple
    seen: tuple

    def where(self):
        cycle = self.cycle
        if not cycle.reset_b:
            return f"{cycle.case} cycle {cycle.index} (RESET_B low)"
        return f"{cycle.case} {self.sample} edge {cycle.edge}"

    def describe(self):
        expected = "TC {} MOD {}".format(*self.expected)
        seen = "TC {} MOD {}".format(*self.seen)
        return f"{self.where()}: expected {expected}, seen {seen}"


@dataclass(frozen=True)
class Result:
    cases: int
    cycles: int
    samples: int
    mismatches: tuple

    def failing(self):
        return sorted({mismatch.cycle.case for mismatch in self.mismatches})

    def table(self):
        first = self.mismatches[0].describe() if self.mismatches else "none"
        return ("| Cases | Cycles | Samples | Mismatches | Failing cases | First mismatch |\n"
                "|---|---|---|---|---|---|\n"
                f"| {self.cases} | {self.cycles} | {self.samples} | {len(self.mismatches)} "
                f"| {len(self.failing())} | {first} |\n")


def compare(cycles, seen):
    mismatches = []
    for cycle, found in zip(cycles, seen, strict=True):
        for sample, expected, got in (("before", cycle.before, found.before), ("after", cycle.after, found.after)):
            if tuple(str(value) for value in expected) != got:
                mismatches.append(Mismatch(cycle, sample, expected, got))
    return mismatches


# Compile and simulate

def sources(netlists, rtl, cells):
    for kind, path in [("divctl RTL", rtl)] + [("netlist", netlist) for netlist in netlists]:
        if not Path(path).is_file():
            raise CheckError(f"{kind} {path}: no such file")
    if not netlists:
        raise CheckError("no netlist of divctl_logic was given")
    models = sorted(Path(cells).glob("*.v"))
    if not models:
        raise CheckError(f"cell models {cells}: no .v file")
    return [Path(rtl)] + [Path(netlist) for netlist in netlists] + models


def execute(command, guard, what):
    try:
        return subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=guard)
    except FileNotFoundError:
        raise CheckError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"{what} did not finish in {guard} s") from None


def tail(text, lines=5):
    kept = text.strip().splitlines()[-lines:]
    return "\n  ".join(kept) if kept else "(no output)"


def simulate(files, out, cycles):
    vectors = out / VECTORS
    testbench = out / TESTBENCH
    binary = out / SIMULATION
    binary.unlink(missing_ok=True)
    write_vectors(cycles, vectors)
    testbench.write_text(TESTBENCH_TEXT)

    # Compile with the testbench first, so that its timescale holds for the untimed RTL
    command = ["iverilog", "-g2012", "-s", "divctl_tb", "-o", binary, testbench, *files]
    compiled = execute(command, COMPILE_GUARD_SECONDS, "iverilog")
    (out / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.is_file():
        raise CheckError(f"iverilog failed with code {compiled.returncode}:\n  {tail(compiled.stdout + compiled.stderr)}")
    for line in (compiled.stdout + compiled.stderr).splitlines():
        print(f"divctl: iverilog: {line}", flush=True)

    # Simulate
    print(f"divctl: simulating {len(cycles)} cycles", flush=True)
    ran = execute(["vvp", "-n", binary, f"+vectors={vectors.resolve()}"], SIMULATION_GUARD_SECONDS, "vvp")
    (out / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise CheckError(f"vvp exited with code {ran.returncode}:\n  {tail(ran.stdout + ran.stderr)}")
    if ran.stderr.strip():
        raise CheckError(f"vvp wrote to stderr:\n  {tail(ran.stderr)}")
    return parse(ran.stdout, cycles)


def check(netlists, out, rtl=RTL, cells=CELLS, pattern="*"):
    """Simulate divctl with the netlist of divctl_logic and compare with the model."""
    files = sources(netlists, rtl, cells)
    chosen = select(cases(), pattern)
    cycles = expect(chosen)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    print(f"divctl: {len(chosen)} cases, {len(cycles)} cycles, netlist "
          f"{' '.join(str(netlist) for netlist in netlists)}", flush=True)
    seen = simulate(files, out, cycles)
    return Result(len(chosen), len(cycles), 2 * len(cycles), tuple(compare(cycles, seen)))


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amplegate.divctl",
                                     description="Functional check of the divider-control logic")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("check", help="simulate divctl with a netlist of divctl_logic against the model")
    one.add_argument("--netlist", action="append", required=True,
                     help="Verilog file of divctl_logic (repeat for a netlist in several files)")
    one.add_argument("--out", default="build/divctl", help="folder for the vectors, testbench and logs")
    one.add_argument("--rtl", default=str(RTL), help="divctl.v with the registers")
    one.add_argument("--cells", default=str(CELLS), help="folder of the cell models")
    one.add_argument("--cases", default="*", help="glob pattern of the case names to run")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        result = check(arguments.netlist, arguments.out, arguments.rtl, arguments.cells, arguments.cases)
    except (CheckError, OSError) as error:
        print(f"divctl: check failed: {error}", file=sys.stderr)
        return 1
    print(result.table(), end="")
    seconds = time.monotonic() - started
    if result.mismatches:
        print(f"divctl: FAIL, {len(result.mismatches)} mismatches in {len(result.failing())} cases "
              f"({seconds:.1f} s)")
        return 1
    print(f"divctl: pass, {result.cases} cases and {result.cycles} cycles ({seconds:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
