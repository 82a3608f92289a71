"""Writes the synthetic cell-extraction logs that tests/test_extract.py reads (generated files)."""
import os

here = os.path.dirname(os.path.abspath(__file__))
points = ((2.25, 4.2), (2.35, 4.2), (2.45, 4.2), (2.55, 4.2), (2.05, 3.8), (2.2, 3.8), (2.35, 3.8))
frequency, resistance, drop = 5e6, 4000.0, 0.12
c_drive, c_top = 0.5e-12, 4.5e-12


def measure(name, value):
    return f"{name:<20}=  {value:.6e} from=  2.000000e-06 to=  2.400000e-06"


lines = ["No. of Data Rows : 2712", "vtp = 0.95"]
for index, (vsa, vbat) in enumerate(points):
    iout = (2 * vsa - vbat - drop) / resistance
    iin = 2 * iout + frequency * (c_drive * vsa + c_top * (vbat - vsa))
    lines += [measure(f"vsa_{index}", vsa), measure(f"vbat_{index}", vbat), measure(f"iin_{index}", iin),
              # the pin source points into the cell
              measure(f"iout_{index}", -iout)]
good = "\n".join(lines) + "\n"

with open(os.path.join(here, "cell_extract_ok.log"), "w") as handle:
    handle.write(good)
with open(os.path.join(here, "cell_extract_missing.log"), "w") as handle:
    handle.write("\n".join(line for line in lines if not line.startswith("iin_3")) + "\n")
with open(os.path.join(here, "cell_extract_garbled.log"), "w") as handle:
    handle.write(good.replace(f"{measure('vsa_2', 2.45)}", "vsa_2               =  2.45.0e+00 from=  2.000000e-06"))
