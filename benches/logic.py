import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ["rtl/gatmo_selftest.sv"]

# Top module, its own sources and the figure it prints
BENCHES = [("selftest_tb", ["rtl/gatmo_model.sv", "tb/selftest_tb.sv"], "failures"),
           ("selftest_reset_tb", ["tb/selftest_reset_tb.sv"], "reset_unknown")]


def run(command, folder, log):
    try:
        with open(folder / log, "w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        return -1, f"{command[0]}: {error}"
    return done.returncode, (folder / log).read_text()


def bench(top, sources, figure, folder):
    files = [str(ROOT / name) for name in DESIGN + sources]
    code, text = run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", f"{top}.vvp", "-s", top] + files,
                     folder, f"{top}.compile.log")
    if code or re.search(r"(?im)^.*\b(error|sorry)\b", text):
        print(f"logic: {top} does not compile (iverilog exit {code})", file=sys.stderr)
        print(text[-2000:], file=sys.stderr)
        return None

    # The benches end themselves at a simulation time limit, which prints no figure
    code, text = run(["vvp", "-n", f"{top}.vvp"], folder, f"{top}.log")
    for line in text.splitlines():
        if line.startswith("MISMATCH"):
            print(f"logic: {line}", file=sys.stderr)
    found = re.findall(rf"^{figure} = (\d+)$", text, re.M)
    if code or len(found) != 1:
        print(f"logic: {top} ended with vvp exit {code} and {len(found)} lines '{figure} = N'", file=sys.stderr)
        print(text[-2000:], file=sys.stderr)
        return None
    return int(found[0])


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(tempfile.mkdtemp(prefix="logic_", dir=os.environ["SIGNOFF_DIR"]))
    else:
        folder = Path(tempfile.mkdtemp(prefix="gatmo_logic_"))
    values = [(figure, bench(top, sources, figure, folder)) for top, sources, figure in BENCHES]
    if any(value is None for _, value in values):
        print(f"logic: logs in {folder}", file=sys.stderr)
        return 1
    for figure, value in values:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
