import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tx16 import built  # noqa: E402

# name, input duty error (%), parameter lines replaced in the case's own copy
CASES = [
    ("train_minus8", -8.0, {}),
    ("train_zero", 0.0, {}),
    ("train_plus8", 8.0, {}),
    ("offset_50mv", 0.0, {"cmp_offset_mv": 50.0}),
    ("comparator_stuck_low", 0.0, {}),
    ("comparator_stuck_high", 0.0, {}),
    ("drift_in_range", -6.0, {}),
    ("drift_past_range", -10.0, {}),
    ("range_minus15", -15.0, {}),
    ("range_plus15", 15.0, {}),
    ("host_words", 0.0, {}),
    ("registers", 0.0, {}),
    ("timeouts", 0.0, {}),
    # The short passes 13.5 trim steps of the detector difference at code 32, so
    # the first trim ends at 14, which only the second trim removes; the ratio
    # follows the table.
    ("short_leak_minus8", -8.0, {"short_ratio": lambda text: leak_ratio(text, 13.5, -8.0, 32)}),
]

VERDICT = re.compile(r"^case (\S+) (pass|fail: .*)$")
FIGURE = re.compile(r"^(reset_unknowns|reset_bits) = (\d+)$")


class BenchError(Exception):
    pass


def leak_ratio(text, steps, input_pct, code):
    """Short ratio that lets steps comparator trim steps of the table's detector difference through."""
    step = None
    column = None
    difference = None
    for line in text.splitlines():
        fields = line.split()
        try:
            if fields[:1] == ["cmp_trim_step_mv"] and len(fields) == 2:
                step = float(fields[1])
            elif fields[:1] == ["dcc_input"] and len(fields) == 3 and float(fields[2]) == input_pct:
                column = fields[1]
            elif fields[:3] == ["dcc", column, str(code)] and len(fields) == 5:
                difference = float(fields[4])
        except ValueError:
            raise BenchError(f"unreadable parameter line '{line}'") from None
    if step is None or difference is None or not step > 0 or difference == 0:
        raise BenchError(f"the table has no trim step or no detector difference at {input_pct:+.0f} %, code {code}")
    return steps * step / abs(difference)


def default_params(root):
    return root / "tests" / "cases" / "model_tt.params"


def sources(folder):
    files = sorted(Path(folder).glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {folder}")
    return files


def run(command, cwd):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def write_params(base, changes, path):
    lines = base.read_text().splitlines()
    for key, value in changes.items():
        keyed = [index for index, line in enumerate(lines) if line.split()[:1] == [key]]
        if len(keyed) != 1:
            raise BenchError(f"{base} has {len(keyed)} {key} lines")
        lines[keyed[0]] = f"{key} {value}"
    path.write_text("\n".join(lines) + "\n")
    return path


def verdict(name, code, output):
    """Pass only on a clean exit with exactly one passing verdict line for this case."""
    if "MISSING" in output:
        return "fail: the model stopped on a missing table entry"
    found = [match for match in map(VERDICT.match, output.splitlines()) if match]
    if len(found) != 1:
        return f"fail: {len(found)} verdict lines, exit {code}"
    case, result = found[0].groups()
    if case != name:
        return f"fail: verdict for {case}"
    if code != 0:
        return f"fail: exit {code}"
    return result


def run_case(binary, params, work, name, input_pct, changes, extra=()):
    text = params.read_text()
    changes = {key: value(text) if callable(value) else value for key, value in changes.items()}
    if changes:
        params = write_params(params, changes, work / f"{name}.params")
    code, output = run([binary, f"+case={name}", f"+params={params}",
                        f"+input_duty_pct={input_pct}", *extra], work)
    (work / f"{name}.log").write_text(output)
    return verdict(name, code, output)


def reset_figures(output):
    figures = {}
    for match in map(FIGURE.match, output.splitlines()):
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    if set(figures) != {"reset_unknowns", "reset_bits"}:
        raise BenchError("the reset test printed no reset_unknowns or reset_bits")
    return figures


def reset_test(root, rtl, work):
    image = work / "reset.vvp"
    code, output = run(["iverilog", "-g2012", "-o", image,
                        root / "bench" / "logic_reset_tb.sv", *sources(rtl)], work)
    if code != 0:
        raise BenchError(f"reset test build failed:\n{output}")
    code, output = run(["vvp", "-n", image], work)
    (work / "reset.log").write_text(output)
    if code != 0:
        raise BenchError(f"reset test exit {code}")
    return reset_figures(output)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--case", action="append", help="run only these cases")
    args = parser.parse_args(argv)

    root = args.root.resolve()
    rtl = root / "rtl"
    params = default_params(root).resolve()
    if not params.is_file():
        raise BenchError(f"no parameter file {params}, the bench runs on the tt table only")
    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "logic_bench").resolve()
    work.mkdir(parents=True, exist_ok=True)

    print(f"parameters: {params.name}", flush=True)
    binary = built.logic(root)
    failures = 0
    cases = 0
    for name, input_pct, changes in CASES:
        if args.case and name not in args.case:
            continue
        result = run_case(binary, params, work, name, input_pct, changes)
        print(f"case {name}: {result}", flush=True)
        cases += 1
        failures += result != "pass"

    figures = reset_test(root, rtl, work)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    print(f"reset_bits = {figures['reset_bits']}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, built.StaleBinary, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
