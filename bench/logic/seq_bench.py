import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ beside the sources

import seq_reset  # noqa: E402
import seq_sim  # noqa: E402

SUMMARY = re.compile(r"^tb_sequencer: (\d+) sequences, (\d+) checks, (\d+) failures$", re.M)


def failures(work, netlist):
    total = 0
    for view, sources, defines in seq_sim.views(netlist):
        (sequences, checks, failed), output = seq_sim.simulate(work, "tb_sequencer", view, sources, defines,
                                                               SUMMARY)
        if checks == 0:
            raise seq_sim.BenchError(f"tb_sequencer made no checks on the {view}")
        print(f"tb_sequencer on the {view}: {sequences} sequences, {checks} checks, {failed} failures")
        seq_sim.show(output, ("MISMATCH", "COVERAGE"))
        total += failed
    return total


# Both figures must be seq.<name>, so this one bench also runs the reset test on the same netlist.
def main():
    try:
        seq_sim.check_setup()
        work = seq_sim.work_folder("seq")
        netlist = seq_sim.synthesize(work)
        failed = failures(work, netlist)
        unknown = seq_reset.unknown_outputs(work, netlist)
    except seq_sim.BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
