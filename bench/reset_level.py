# ==============================================================================
# reset_level.py   Reset bench: the node's level before release, 30 nA against 1 uA
# ==============================================================================
# The model takes the node's start from the charge deck at 1 uA and holds it
# at every current. This bench reads the node just before the reset's switch
# opens in that block deck (1 uA on the node, code 16) and in one whole
# converter run at 30 nA, code 16. A reset that ends on the comparator's
# release rather than on its own delay leaves the node short at 30 nA, where
# the comparator's edge is slow, and the model would not show it.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402
from model import need, run_setting, simulate  # noqa: E402


def main():
    run_dir, header, netlist, vdd, _ = run_setting()
    charge = simulate(run_dir, "charge", "charge.sp", header, netlist, codes=[16])
    reset = simulate(run_dir, "reset", "reset.sp", header, netlist)
    block = need(charge, "held_16", "charge deck")
    converter = need(reset, "held", "reset deck")
    print(f"held_below_vdd_1u_mv = {1e3 * (vdd - block):.3f}")
    print(f"held_below_vdd_30n_mv = {1e3 * (vdd - converter):.3f}")
    print(f"held_diff_mv = {1e3 * (converter - block):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as error:
        print(f"reset bench: {error}", file=sys.stderr)
        sys.exit(1)
