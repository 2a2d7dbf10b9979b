import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ beside the sources

import seq_sim  # noqa: E402

SUMMARY = re.compile(r"^tb_reset: (\d+) cases, (\d+) checks, (\d+) unknown outputs$", re.M)


def unknown_outputs(work, netlist):
    total = 0
    for view, sources, defines in seq_sim.views(netlist):
        (cases, checks, unknown), output = seq_sim.simulate(work, "tb_reset", view, sources, defines, SUMMARY)
        if checks == 0:
            raise seq_sim.BenchError(f"tb_reset made no checks on the {view}")
        print(f"tb_reset on the {view}: {cases} cases, {checks} checks, {unknown} unknown outputs")
        seq_sim.show(output, "UNKNOWN")
        total += unknown
    return total


def main():
    try:
        seq_sim.check_setup()
        work = seq_sim.work_folder("seq_reset")
        unknown = unknown_outputs(work, seq_sim.synthesize(work))
    except seq_sim.BenchError as error:
        print(f"seq_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
