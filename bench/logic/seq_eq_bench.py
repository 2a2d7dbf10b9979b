import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ beside the sources

import seq_sim  # noqa: E402

DESIGN = "sequencer_eq"

# testbench, its summary line, what it counts, and the lines of its output worth printing
BENCHES = {
    "tb_sequencer_eq": (re.compile(r"^tb_sequencer_eq: (\d+) sequences, (\d+) checks, (\d+) failures$", re.M),
                        "failures", ("MISMATCH", "GLITCH", "STUCK", "COVERAGE")),
    "tb_order": (re.compile(r"^tb_order: (\d+) cases, (\d+) checks, (\d+) failures$", re.M),
                 "failures", ("FAIL",)),
    "tb_reset_eq": (re.compile(r"^tb_reset_eq: (\d+) cases, (\d+) checks, (\d+) unknown outputs$", re.M),
                    "unknown outputs", ("UNKNOWN",)),
}


def count(work, netlist, testbench):
    """The testbench's count summed over the RTL and the routed netlist."""
    summary, noun, shown = BENCHES[testbench]
    total = 0
    for view, sources, defines in seq_sim.views(netlist, DESIGN):
        (runs, checks, found), output = seq_sim.simulate(work, testbench, view, sources, defines, summary)
        if checks == 0:
            raise seq_sim.BenchError(f"{testbench} made no checks on the {view}")
        print(f"{testbench} on the {view}: {runs} runs, {checks} checks, {found} {noun}")
        seq_sim.show(output, shown)
        total += found
    return total


# Both figures must be seq_eq.<name>, so one bench runs the random bench, the timed order cases and
# the reset test on the same netlist.
def main():
    try:
        seq_sim.check_setup(DESIGN)
        work = seq_sim.work_folder("seq_eq")
        netlist = seq_sim.route(work, DESIGN)
        failed = count(work, netlist, "tb_sequencer_eq") + count(work, netlist, "tb_order")
        unknown = count(work, netlist, "tb_reset_eq")
    except seq_sim.BenchError as error:
        print(f"seq_eq_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
