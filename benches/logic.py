import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ["rtl/gatmo_selftest.sv"]
# The model bench's parameters at each corner, included by the model
CORNERS = ("tt", "ss_cold", "ff_hot")

# Top module, its own sources, the figure it prints and the corners it runs at
BENCHES = [("selftest_tb", ["rtl/gatmo_model.sv", "tb/selftest_tb.sv"], "failures", CORNERS),
           ("selftest_reset_tb", ["tb/selftest_reset_tb.sv"], "reset_unknown", (None,))]


def run(command, folder, log):
    try:
        with open(folder / log, "w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        return -1, f"{command[0]}: {error}"
    return done.returncode, (folder / log).read_text()


def bench(top, sources, figure, folder, corner=None):
    files = [str(ROOT / name) for name in DESIGN + sources]
    include = []
    if corner:
        parameters = ROOT / "tb/corners" / corner
        if not (parameters / "gatmo_model_params.svh").is_file():
            print(f"logic: no model parameters in {parameters}", file=sys.stderr)
            return None
        include = ["-I", str(parameters)]
        folder = folder / corner
        folder.mkdir()
    code, text = run(["iverilog", "-g2012", *include, "-o", f"{top}.vvp", "-s", top] + files,
                     folder, f"{top}.compile.log")
    if code or re.search(r"(?im)^.*\b(error|sorry)\b", text):
        print(f"logic: {top} does not compile (iverilog exit {code})", file=sys.stderr)
        print(text[-2000:], file=sys.stderr)
        return None

    # The benches end themselves at a simulation time limit, which prints no figure
    code, text = run(["vvp", "-n", f"{top}.vvp"], folder, f"{top}.log")
    where = f"{top} at {corner}" if corner else top
    for line in text.splitlines():
        if line.startswith("MISMATCH"):
            print(f"logic: {where}: {line}", file=sys.stderr)
    found = re.findall(rf"^{figure} = (\d+)$", text, re.M)
    if code or len(found) != 1:
        print(f"logic: {where} ended with vvp exit {code} and {len(found)} lines '{figure} = N'", file=sys.stderr)
        print(text[-2000:], file=sys.stderr)
        return None
    print(f"logic: {where}: {found[0]} {figure}", file=sys.stderr)
    return int(found[0])


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(tempfile.mkdtemp(prefix="logic_", dir=os.environ["SIGNOFF_DIR"]))
    else:
        folder = Path(tempfile.mkdtemp(prefix="gatmo_logic_"))
    values = {}
    for top, sources, figure, corners in BENCHES:
        counts = [bench(top, sources, figure, folder, corner) for corner in corners]
        values[figure] = None if None in counts else sum(counts)
    if None in values.values():
        print(f"logic: logs in {folder}", file=sys.stderr)
        return 1
    for figure, value in values.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
