import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RESET_TEST = "benches/logic/reset_test.sv"
BENCH = "build/model/cliveq_logic_bench"
CASES = "tests/cases"


class BenchError(RuntimeError):
    pass


def figure(text, name, where):
    """The one `name = integer` line of a tool's output."""
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{where} printed {len(found)} lines '{name} = N', not one")
    return int(found[0])


def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{what}: {error}") from error
    log = folder / (what.replace(" ", "_") + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}: {(result.stderr or result.stdout).strip()[-2000:]}")
    return result.stdout


def reset_unknowns(folder):
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    if not (ROOT / RESET_TEST).is_file():
        raise BenchError(f"{RESET_TEST} is missing")
    if not sources:
        raise BenchError("rtl/ holds no sources")
    binary = folder / "reset_test.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), RESET_TEST, *sources], folder, "reset test compile")
    output = run(["vvp", "-n", str(binary)], folder, "reset test")
    return figure(output, "reset_unknowns", "the reset test")


def logic_bench(folder, jobs):
    if not (ROOT / BENCH).is_file():
        raise BenchError(f"{BENCH} is missing; build it with make model")
    output = run([str(ROOT / BENCH), "--cases", CASES, "-j", str(jobs)], folder, "logic bench")
    cases = re.findall(r"(?m)^case (\S+): (pass|miss.*)$", output)
    counted = figure(output, "cases", "the logic bench")
    failures = figure(output, "failures", "the logic bench")
    if len(cases) != counted or sum(verdict != "pass" for _, verdict in cases) != failures:
        raise BenchError(f"the logic bench listed {len(cases)} cases against cases = {counted} and failures = "
                         f"{failures}")
    return output, failures, counted


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    return args


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def main():
    args = arguments()
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknowns = reset_unknowns(folder)
        output, failures, cases = logic_bench(folder, args.jobs)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith(("case ", "  ", "note:")):
            print(line)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    print(f"note: cpu seconds total {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
