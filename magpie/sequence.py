"""Control-logic sequence of a whole-filter run, held to what rtl/ctrl.sv does with the same inputs."""

import argparse
import sys

import numpy as np

from magpie import measure

RESET_EDGES = 16
HOLD_EDGES = 8
INPUTS = ["v(clk)", "v(en)", "v(range)"]
OUTPUTS = {"bias_en": "v(xdut.bias_en)", "hold": "v(xdut.hold)", "rst": "v(xdut.rst)", "range_q": "v(xdut.range_q)"}
START_HIGH = {"hold", "rst"}


def level_at(changes, start, time):
    value = start
    for when, new in changes:
        if when > time:
            break
        value = new
    return value


def expected(clock_rises, en_changes, range_changes, en_start, range_start, guard_s):
    """Output changes that the RTL makes, each with the time of the event that causes it.

    An input that changes within guard_s of a clock edge has no defined sample there, so the
    bench is refused rather than judged.
    """
    for name, changes in (("en", en_changes), ("range", range_changes)):
        for when, _ in changes:
            near = [edge for edge in clock_rises if abs(edge - when) < guard_s]
            if near:
                raise measure.MeasureError(f"{name} changes at {when:g} s, within {guard_s:g} s of a clock edge")
    if en_start:
        raise measure.MeasureError("EN is high at the start of the record, so the registers start unknown")

    events = [(when, "clk", 1) for when in clock_rises]
    events += [(when, "en", new) for when, new in en_changes if new == 0]
    events.sort()

    cleared = dict(en_meta=0, en_sync=0, range_meta=0, range_q=0, count=0, counting=1, hold=1, rst=1)
    state = dict(cleared)
    out = {name: [] for name in OUTPUTS}

    def note(when, before):
        for name, key in (("bias_en", "en_sync"), ("hold", "hold"), ("rst", "rst"), ("range_q", "range_q")):
            if state[key] != before[key]:
                out[name].append((when, state[key]))

    for when, kind, _ in events:
        before = dict(state)
        if kind == "en":
            state.update(cleared)
        elif level_at(en_changes, en_start, when):
            range_in = level_at(range_changes, range_start, when)
            last_count = state["en_sync"] and state["count"] == RESET_EDGES - 1
            state["rst"] = int((state["counting"] and not last_count) or state["range_meta"] != state["range_q"])
            if state["en_sync"] and state["counting"]:
                if state["count"] == HOLD_EDGES - 1:
                    state["hold"] = 0
                state["counting"] = int(not last_count)
                state["count"] = (state["count"] + 1) % RESET_EDGES
            state.update(en_sync=state["en_meta"], en_meta=1, range_q=state["range_meta"], range_meta=range_in)
        note(when, before)
    return out


def match(wanted, seen, window_s):
    """Changes of one output that are missing, late or extra, counted once each."""
    unused = list(seen)
    errors = []
    for when, new in wanted:
        hit = next((item for item in unused if item[1] == new and when <= item[0] <= when + window_s), None)
        if hit is None:
            errors.append(f"no change to {new} within {window_s:g} s of {when:g} s")
        else:
            unused.remove(hit)
    errors += [f"change to {new} at {when:g} s that the logic does not make" for when, new in unused]
    return errors


def reset_edges(clock_rises, bias_rises, rst_falls):
    """Clock edges counted from each bias_en rise to the next rst fall; the one furthest from the design's."""
    counts = []
    for start in bias_rises:
        after = [when for when in rst_falls if when > start]
        if after:
            counts.append(sum(1 for edge in clock_rises if start < edge <= after[0] + 1e-9))
    if not counts:
        return None
    return max(counts, key=lambda count: abs(count - RESET_EDGES))


def check(path, end_s, window_s, guard_s):
    columns = measure.read_columns(path, ["time", *INPUTS, *OUTPUTS.values()])
    t = columns[0]
    measure.check_end(t, end_s)

    # The operating point leaves the outputs wherever the solver finds them, so the record is
    # judged from the first window, by which EN low must have cleared every register.
    keep = t >= t[0] + window_s
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"record is shorter than the {window_s:g} s window")
    t = t[keep]
    columns = [column[keep] for column in columns]
    signals = dict(zip([*INPUTS, *OUTPUTS], columns[1:]))
    threshold = 0.5 * float(np.max(signals["v(clk)"]))

    clock_rises = [when for when, new in measure.edges(t, signals["v(clk)"], threshold) if new]
    en_changes = measure.edges(t, signals["v(en)"], threshold)
    range_changes = measure.edges(t, signals["v(range)"], threshold)
    en_start = int(signals["v(en)"][0] > threshold)
    range_start = int(signals["v(range)"][0] > threshold)

    wanted = expected(clock_rises, en_changes, range_changes, en_start, range_start, guard_s)
    errors = []
    seen = {}
    for name in OUTPUTS:
        start = int(signals[name][0] > threshold)
        if start != (name in START_HIGH):
            errors.append(f"{name} starts at {start}")
        seen[name] = measure.edges(t, signals[name], threshold)
        errors += [f"{name}: {text}" for text in match(wanted[name], seen[name], window_s)]

    count = reset_edges(clock_rises,
                        [when for when, new in seen["bias_en"] if new],
                        [when for when, new in seen["rst"] if not new])
    return errors, count


def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m magpie.sequence", description=__doc__)
    top.add_argument("--data", required=True)
    top.add_argument("--end-s", type=float, required=True, help="stop time of the deck's transient")
    top.add_argument("--window-s", type=float, default=100e-9, help="latest output change after its clock edge")
    top.add_argument("--guard-s", type=float, default=20e-9, help="closest input change to a clock edge")
    top.add_argument("--clock", type=float, default=1.0, help="clock as a share of the nominal, which --end-s is for")
    args = top.parse_args(argv)

    try:
        errors, count = check(args.data, args.end_s / args.clock, args.window_s, args.guard_s)
    except (measure.MeasureError, OSError) as error:
        print(f"magpie.sequence: {error}", file=sys.stderr)
        return 1

    for text in errors:
        print(f"magpie.sequence: {text}", file=sys.stderr)
    print(f"sequence_errors = {len(errors)}")
    if count is not None:
        print(f"reset_edges = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
