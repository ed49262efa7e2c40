#!/usr/bin/env python3
import sys

from sumtra import decks, measure, ngspice

TEMPS = list(range(-40, 126, 5))
START_CODES = (0, 16, 31)


def main():
    folder = decks.run_folder()
    supply = "vdd VDD 0 {vdd}\nvshdn SHDN 0 0\n.include benches/loads.spice"

    # TRIM SEARCH AT 27 C
    evaluate = decks.evaluator(folder, "codes", "code", "v(vref)", supply)
    # A dead or stuck reference is caught at the first codes, before the search walks.
    first = evaluate(list(START_CODES))
    if not decks.in_window(first[16]):
        print(f"VREF at code 16 is {first[16]:.4f} V, outside {decks.WINDOW}, so no figure is printed")
        return 1
    code, vref = measure.search_code(evaluate, measure.TARGET_VREF, start=START_CODES, known=first)

    # DRIFT AFTER TRIM
    # The sweeps start next to 27 C and walk out to either end, because a cold
    # or hot operating point found from scratch can fail to converge.
    control = "\n".join([
        "option temp=27",
        "op",
        "let value = v(vref)",
        'echo "vref_27 = $&value"',
    ] + decks.temperature_sweep("25 -40 -5", "v(vref)", "vref_cold") + decks.temperature_sweep("30 125 5", "v(vref)", "vref_hot"))
    figures = decks.solved(folder, "drift", "SUMTRA VREF against temperature after trim",
                           supply + f"\n.param code={code}", control, ["vref_27", "vref_cold", "vref_hot"])
    again, curve = figures["vref_27"][0], figures["vref_cold"][::-1] + figures["vref_hot"]
    if len(curve) != len(TEMPS):
        raise ngspice.SimulationError(f"expected {len(TEMPS)} temperatures, read {len(curve)}")

    # The second run must repeat the search's value at 27 C, or the two runs drew different mismatch.
    if abs(again - vref[code]) > 2e-6:
        raise ngspice.SimulationError(f"VREF at 27 C moved from {vref[code]:.6f} to {again:.6f} V between runs")

    print(f"code = {code}")
    print(f"vref_trimmed_v = {vref[code]:.6f}")
    print(f"error_pct = {measure.error_pct(vref[code], measure.TARGET_VREF):.4f}")
    print(f"drift_ppm = {measure.box_drift_ppm(TEMPS + [27.0], curve + [again]):.3f}")
    print(f"code0_pct = {measure.error_pct(vref[0], vref[16]):.4f}")
    print(f"code31_pct = {measure.error_pct(vref[31], vref[16]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
