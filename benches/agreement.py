import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import BenchError, compose, corner, extract, finish, include, simulate, start  # noqa: E402

COMPARED = (2, 16)


def errors(model_periods, transistor_periods):
    """Model against transistor period, in percent, for each compared M."""
    found = {}
    for m in COMPARED:
        if transistor_periods.get(m, 0) <= 0 or m not in model_periods:
            raise BenchError(f"no period at M = {m}")
        found[m] = 100 * abs(model_periods[m] / transistor_periods[m] - 1)
    return found


def main():
    try:
        setting = corner()
        setting["folder"].mkdir(parents=True, exist_ok=True)
        deck = compose(setting, "agreement", top=["circuits/gatmo.spice"])
        names = [f"period_m{m}_us" for m in COMPARED]

        # the macro runs beside the block runs, which then go one at a time
        macro = start(setting, deck)
        try:
            model_periods = simulate(setting, include(setting, extract(setting, together=False)))
            transistors = finish(macro, deck, names)
        finally:
            if macro.poll() is None:
                macro.kill()
        transistor_periods = {m: transistors[f"period_m{m}_us"] * 1e-6 for m in COMPARED}
        found = errors(model_periods, transistor_periods)
    except BenchError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for m in COMPARED:
        print(f"model_m{m}_us = {model_periods[m] * 1e6:.6g}")
        print(f"transistor_m{m}_us = {transistor_periods[m] * 1e6:.6g}")
        print(f"error_m{m}_pct = {found[m]:.4f}")
    print(f"error_pct = {max(found.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
