#!/usr/bin/env python3
import re
import sys
from pathlib import Path

# Stands in for ngspice on a deck from gewatch.devices, with sizes chosen by their width:
# pfet_01v8_hvt from L 0.45 to 0.6 um fails the parameter check as at ss, 0.777 um finds no
# operating point without naming a device, and 0.888 um fails only among other sizes.

deck = Path(sys.argv[-1]).read_text()
sizes = re.findall(r"^xsize(\d+) .* sky130_fd_pr__(\w+) w=(\S+) l=(\S+)$", deck, re.M)
printed = re.findall(r"\bvsize(\d+)#branch\b", "\n".join(re.findall(r"^print .*$", deck, re.M)))


def refuse(index, model):
    print(f"Checking parameters for BSIM 4.5 model xsize{index}:phighvt_model.45", file=sys.stderr)
    print("Fatal: Pclm = -0.145303 is not positive.", file=sys.stderr)
    print("Fatal error: detected during BSIM4v5.5.0 parameter checking for ", file=sys.stderr)
    print(f"    model xsize{index}:phighvt_model.45 of device instance m.xsize{index}.msky130_fd_pr__{model}",
          file=sys.stderr)
    print("op simulation(s) aborted", file=sys.stderr)


print("Note: Compatibility modes selected: hs a")
print("GEWATCH BEGIN")
failed = True
for index, model, w, l in sizes:
    if model == "pfet_01v8_hvt" and 0.45 <= float(l) <= 0.6 or float(w) == 0.888 and len(sizes) > 1:
        refuse(index, model)
        break
else:
    if any(float(w) == 0.777 for _, _, w, _ in sizes):
        print("Warning: gmin stepping failed", file=sys.stderr)
        print("op simulation(s) aborted", file=sys.stderr)
    else:
        width = {index: float(w) / float(l) for index, _, w, l in sizes}
        for index in printed:
            print(f"vsize{index}#branch = {-1e-4 * width[index]:.5e}")
        failed = False
print("GEWATCH END")
sys.exit(1 if failed else 0)
