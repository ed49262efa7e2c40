#!/usr/bin/env python3
import sys

import ptrt
from sumtra import decks, measure


def main():
    folder = decks.run_folder()

    # WINDOW AT CODE 16
    control = "op\nlet value = v(vref)\necho \"vref_16 = $&value\""
    vref = decks.solved(folder, "window", "SUMTRA VREF at code 16", ptrt.PINS + "\n.param code=16 icode=16", control,
                        ["vref_16"])["vref_16"][0]
    if not decks.in_window(vref):
        print(f"VREF at code 16 is {vref:.4f} V, outside {decks.WINDOW}, so no figure is printed")
        return 1

    # PINS AT 0.3 V, 1.0 V AND VDD - 1.0 V
    # IPTAT takes no part in the ITRIM trim, so it is read at ITRIM code 16.
    curves = ptrt.currents(folder, 16, ("low", "mid", "high"))
    deviation = max(abs(pin / mid - 1.0) for name in ("low", "high")
                    for pin, mid in zip(curves[f"iptat_{name}"], curves["iptat_mid"]))
    print(f"iptat_27_ua = {1e6 * measure.interpolate(ptrt.TEMPS, curves['iptat_mid'], 27.0):.4f}")
    print(f"iptat_dev_pct = {100 * deviation:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
