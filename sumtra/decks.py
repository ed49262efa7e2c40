import os
import pathlib

from sumtra import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent

WINDOW = (1.1808, 1.2192)    # VREF before trim, inside the trim range


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def run_folder():
    return pathlib.Path(environment("SIGNOFF_DIR"))


def corner_vdd():
    return float(environment("SIGNOFF_VDD"))


def reference_deck(title, body, control, netlists=None):
    """A deck around the whole reference, with the corner's models and the cells under test.

    netlists replaces $SIGNOFF_NETLIST, for a bench that runs a changed copy of it.
    """
    lines = [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        *[f".include {netlist}" for netlist in netlists or [environment('SIGNOFF_NETLIST')]],
        f".include {ROOT / 'spice' / 'sumtra.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# SOLVERS
# ngspice's last resort for an operating point is a transient op, which keeps
# its end state as the operating point whether or not the circuit has settled.
# On the extracted npn array it ran past 30 minutes in the ptrt bench, and on
# a mismatch sample of the trim bench it stopped with "timestep too small", so
# it is switched off. Where SPARSE then finds no operating point, the same deck
# runs again with KLU, and only a converged operating point gives a figure.
# KLU first was a fifth faster at tt on five extracted blocks, but its
# temperature sweeps found no DC solution at ff_hot and on a mismatch sample,
# where the SPARSE run then came on top of the failed one.
NO_TRANSIENT_OP = "optran 1 1 1 0 0 0"
SOLVERS = (("", ""), ("_klu", "\n.option klu"))


def solved(folder, name, title, body, control, names, netlists=None):
    """ngspice.run on a reference deck, SPARSE first and KLU second, with no transient op."""
    failures = []
    for suffix, option in SOLVERS:
        deck = reference_deck(title, body + option, NO_TRANSIENT_OP + "\n" + control, netlists)
        try:
            return ngspice.run(deck, folder, name + suffix, names)
        except ngspice.SimulationError as error:
            failures.append(str(error))
    raise ngspice.SimulationError("; ".join(failures))


def code_sweep(parameter, codes, probes):
    """Control lines that set each trim code in turn at 27 C and echo every probe ({label: probe}) each."""
    lines = []
    for code in codes:
        lines += [f"alterparam {parameter} = {code}", "reset", "option temp=27", "op"]
        for label, probe in probes.items():
            lines += [f"let value = {probe}", f'echo "{label} = $&value"']
    return "\n".join(lines)


def evaluator(folder, name, parameter, probe, body, watch=None):
    """A function that simulates a list of codes in one run and returns {code: value}.

    With watch, a second probe is read at each code too, into evaluate.watched.
    """
    calls = []
    probes = {"value_code": probe}
    if watch:
        probes["watch_code"] = watch

    def evaluate(codes):
        calls.append(codes)
        control = code_sweep(parameter, codes, probes)
        figures = solved(folder, f"{name}{len(calls)}", f"SUMTRA {probe} against {parameter}", body, control,
                         list(probes))
        for label, values in figures.items():
            if len(values) != len(codes):
                raise ngspice.SimulationError(f"{name}: expected {len(codes)} codes of {label}, read {len(values)}")
        if watch:
            evaluate.watched.update(zip(codes, figures["watch_code"]))
        return dict(zip(codes, figures["value_code"]))

    evaluate.watched = {}
    return evaluate


def in_window(vref):
    return WINDOW[0] < vref < WINDOW[1]


def temperature_sweep(steps, probe, label):
    """Control lines for a .dc temperature sweep that echo one probe a point, in sweep order."""
    return temperature_sweeps(steps, {label: probe})


def temperature_sweeps(steps, probes):
    """One .dc temperature sweep that echoes every probe ({label: probe}) a point, in sweep order."""
    lines = [f"dc temp {steps}"]
    for label, probe in probes.items():
        lines += [
            f"let curve = {probe}",
            "let index = 0",
            "while index < length(curve)",
            "  let value = curve[index]",
            f'  echo "{label} = $&value"',
            "  let index = index + 1",
            "end",
        ]
    return lines
