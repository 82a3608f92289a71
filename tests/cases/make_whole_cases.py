"""Writes the synthetic whole-circuit waveforms that tests/test_measure.py reads (generated files)."""
import os

import numpy as np

here = os.path.dirname(os.path.abspath(__file__))
names = ["time", "v(decided)", "v(mode1)", "v(mode0)", "v(ready)", "v(vsa)", "v(vbat)",
         "i(vbatoc)", "i(varr)", "i(vvdd)", "i(vsense)", "i(vpin)"]
for bank in ("hi", "lo", "ld"):
    names += [f"v(c_{bank}{bit})" for bit in range(4, -1, -1)]
for cell in range(4):
    names += [f"v(xtop.xpump.vout{cell})", f"v(xtop.xpump.xcell{cell}.t1)", f"v(xtop.xpump.xcell{cell}.t2)"]

# uneven steps, denser while the ripple moves fast
time = np.unique(np.concatenate((np.linspace(0, 46e-6, 700), np.linspace(26e-6, 27e-6, 400))))
ripple = np.sin(2 * np.pi * 5e6 * time)
columns = [
    time,
    np.where(time > 16e-6, 1.8, 0.0),
    np.where(time > 16e-6, 0.0, 0.0),
    np.where(time > 16e-6, 1.8, 0.0),
    np.where(time > 4.6e-6, 1.8, 0.0),
    2.5 + 0.1 * ripple,
    np.full_like(time, 4.2),
    300e-6 * (1 + ripple),
    1e-3 + 0 * time,
    -10e-6 + 0 * time,
    0.5e-6 + 0 * time,
    # 2 uA from the battery into the IP in the window, 7 uA for 300 ns at 10 us
    np.where(time < 16e-6, 2e-6 + 5e-6 * (np.abs(time - 10e-6) < 0.15e-6), -300e-6 * (1 + ripple)),
]
# trim codes from mid-scale to 22, 9 and 15 as ready rises
for code in (22, 9, 15):
    columns += [np.where(time > 4.6e-6, 1.8 * ((code >> bit) & 1), 1.8 * (bit == 4)) for bit in range(4, -1, -1)]
# top plates of each cell, cell 2 rising 0.25 V above its vout at the peaks
for cell in range(4):
    vout = 2.5 + 0.4 * (cell + 1) + 0 * time
    over = 0.25 if cell == 2 else 0.1
    columns += [vout, vout - 0.5 + (0.5 + over) * np.maximum(ripple, 0),
                vout - 0.5 + (0.5 + over) * np.maximum(-ripple, 0)]
with open(os.path.join(here, "whole_spm.txt"), "w") as handle:
    handle.write(" ".join(names) + "\n")
    for row in np.array(columns).T:
        handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
