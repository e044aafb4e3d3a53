#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = Path("model/rcs_sram16x16.sv")
BIST = Path("rtl/rcs_bist.sv")
BENCH = Path("tests/rcs_bist_tb.sv")
RESET_BENCH = Path("tests/rcs_bist_reset_tb.sv")
FAULTS = Path("tests/cases/memory_faults")

# first address at which March C- sees each planted fault
FIRST_FAILING_ADDRESS = {
    "stuck_at_0": 5,
    "stuck_at_1": 9,
    "transition": 3,
    "coupling": 2,
    "address": 14,
}


class BenchError(Exception):
    pass


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}\n{output}")
    return output


def simulate(folder, sources, name, plusargs=()):
    binary = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", binary, *sources], folder)
    output = run(["vvp", "-n", binary, *plusargs], folder)
    (folder / f"{name}.log").write_text(output)
    return output


def verdict(output, name):
    lines = [line.strip() for line in output.splitlines()]
    if "BENCH PASS" in lines:
        return True
    if any(line.startswith("BENCH FAIL") for line in lines):
        return False
    raise BenchError(f"{name}: the bench printed no verdict\n{output}")


def figure(output, key, name):
    for line in output.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == key:
            try:
                return int(fields[1])
            except ValueError:
                break
    raise BenchError(f"{name}: no {key} in the output\n{output}")


def faulty_model(folder, patch):
    copy = folder / patch.stem
    (copy / MODEL.parent).mkdir(parents=True)
    shutil.copy(ROOT / MODEL, copy / MODEL)
    run(["patch", "-p1", "--quiet", "--forward", "-i", ROOT / patch], copy)
    return copy / MODEL


def status(failures, unknown):
    """Exit status of a run outside signoff: 1 when the bench printed a failure or an unknown output."""
    return 1 if failures or unknown else 0


def main():
    # signoff judges the printed figures itself, so only a run of its own fails on them
    if os.environ.get("SIGNOFF_DIR"):
        bench(Path(os.environ["SIGNOFF_DIR"]))
        return 0
    with tempfile.TemporaryDirectory(prefix="bist_") as folder:
        return status(*bench(Path(folder)))


def bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0

    output = simulate(folder, [ROOT / MODEL, ROOT / BIST, ROOT / BENCH], "clean")
    if not verdict(output, "clean"):
        print("clean model: wrong verdict")
        failures += 1
    else:
        print("clean model: pass")

    patches = sorted((ROOT / FAULTS).glob("*.patch"))
    if sorted(patch.stem for patch in patches) != sorted(FIRST_FAILING_ADDRESS):
        raise BenchError(f"{FAULTS} does not hold exactly the faults {sorted(FIRST_FAILING_ADDRESS)}")
    for patch in patches:
        model = faulty_model(folder, patch.relative_to(ROOT))
        address = FIRST_FAILING_ADDRESS[patch.stem]
        output = simulate(folder, [model, ROOT / BIST, ROOT / BENCH], patch.stem,
                          ["+expect_fail", f"+expect_address={address}"])
        if verdict(output, patch.stem):
            print(f"{patch.stem}: caught at word {address}")
        else:
            print(f"{patch.stem}: wrong verdict")
            failures += 1

    output = simulate(folder, [ROOT / BIST, ROOT / RESET_BENCH], "reset")
    unknown = figure(output, "x_after_reset", "reset")
    if figure(output, "samples", "reset") == 0:
        raise BenchError("reset: no output was sampled")

    print(f"failures = {failures}")
    print(f"x_after_reset = {unknown}")
    return failures, unknown


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
