# ===========================================================================
# windows.py    Switch windows at both ends of the clock-to-output bracket
# ===========================================================================

from pathlib import Path

from fultap import delay, ngspice, schedule, tone

# Clock-to-output of the phase bits. The short end is the kit flip-flop's
# fast Liberty figure (tables/flop_tcq.py), below the routed netlist's 0.34 ns,
# so the hold-side race is run closer than silicon has it; the long end is the
# routed netlist's slowest output at the slow corner, clock tree and output
# buffers included (the flow bench).
BRACKET = {"short": "0.13n", "long": "1.26n"}

# code 0 puts a release right after its own track, code 4 right before the next one
CODES = [0, 4]


def main():
    folder = Path(ngspice.environment()["SIGNOFF_DIR"])
    plan = schedule.plan(["delay"], schedule.SHORT_WINDOW)
    overrides, sources = schedule.settings(plan, {"dsel0": CODES, "code0": 31})
    for name, tcq in BRACKET.items():
        run = folder / name
        ngspice.run("benches/tap.sp", run, "windows", overrides + [("tcq", tcq)], extra=sources)
        count, bad, overlaps, _, _ = delay.windows(run / delay.GATE_FILE, plan.windows)
        print(f"frames_{name} = {count}")
        print(f"bad_frames_{name} = {bad}")
        print(f"overlaps_{name} = {overlaps}")


if __name__ == "__main__":
    ngspice.command_main(main, "windows", tone.MeasureError)
