#!/usr/bin/env python3
import sys

from sumtra import decks, measure, ngspice

TEMPS = list(range(-40, 126, 5))
MID_PIN = 1.0
START_CODES = (0, 16, 31)
PINS = f"vdd VDD 0 {{vdd}}\nvshdn SHDN 0 0\ncvref VREF 0 5p\nviptat IPTAT 0 {MID_PIN}\nviptrt IPTRT 0 {MID_PIN}"


def pin_levels(vdd):
    return {"low": 0.3, "mid": MID_PIN, "high": vdd - 1.0}


def currents(folder, icode, levels):
    """IPTRT and IPTAT against temperature, one .dc a pin level and half, at VREF code 16."""
    control = []
    for name in levels:
        level = pin_levels(decks.corner_vdd())[name]
        control += [f"alter viptat dc={level}", f"alter viptrt dc={level}"]
        for half, steps in (("cold", "25 -40 -5"), ("hot", "30 125 5")):
            probes = {f"{kind}_{name}_{half}": f"i(v{kind})" for kind in ("iptrt", "iptat")}
            control += decks.temperature_sweeps(steps, probes)
    names = [f"{kind}_{name}" for kind in ("iptrt", "iptat") for name in levels]
    halves = decks.solved(folder, "temps", "SUMTRA PTRT and PTAT currents against temperature",
                          PINS + f"\n.param code=16 icode={icode}", "\n".join(control),
                          [f"{name}_{end}" for name in names for end in ("cold", "hot")])
    curves = {name: halves[f"{name}_cold"][::-1] + halves[f"{name}_hot"] for name in names}
    for name in names:
        if len(curves[name]) != len(TEMPS):
            raise ngspice.SimulationError(f"{name}: expected {len(TEMPS)} temperatures, read {len(curves[name])}")
    return curves


def main(levels=("low", "high")):
    folder = decks.run_folder()

    # ITRIM SEARCH AT 27 C
    # The VREF tap moves no current in the core, so the PTRT reading is taken at
    # code 16 and the VREF trim search is left to the trim bench. The reading
    # rises with the ITRIM code, so the search runs on the reading in degrees.
    evaluate = decks.evaluator(folder, "icodes", "icode", "i(viptrt)", PINS + "\n.param code=16", watch="v(vref)")
    def reading(codes):
        return {key: measure.ptrt_reading_c(value) for key, value in evaluate(codes).items()}

    # A dead or stuck reference is caught at the first codes, before the search walks.
    first = reading(list(START_CODES))
    vref = evaluate.watched[16]
    if not decks.in_window(vref):
        print(f"VREF at code 16 is {vref:.4f} V, outside {decks.WINDOW}, so no figure is printed")
        return 1
    icode, _ = measure.search_code(reading, 27.0, start=START_CODES, known=first)

    # PINS AT 0.3 V AND VDD - 1.0 V
    # The reading is held at both ends of the pin's range. The compliance bench
    # holds IPTAT against the pin at 1.0 V.
    curves = currents(folder, icode, levels)
    errors = [measure.ptrt_error_c(TEMPS, curves[f"iptrt_{name}"]) for name in ("low", "high")]
    print(f"icode = {icode}")
    print(f"temp_error_c = {abs(max(errors, key=abs)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
