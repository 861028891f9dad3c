#!/usr/bin/env python3
"""OTA bench: the loop networks built from the integrators' netlists, then the AC deck on the trimmed bias."""
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loopnets  # noqa: E402
import trimmed  # noqa: E402


def main():
    try:
        text, caps = loopnets.networks(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except loopnets.NetlistError as error:
        sys.exit(f"can't build the loop networks: {error}")
    for net, farads in caps.items():
        print(f"wire_{net.lower()}_ff = {farads * 1e15:.3f}")
    for stage in (1, 2, 3):
        print(f"wire_v{stage}_ff = {loopnets.top_wire(f'integrator{stage}') * 1e15:.3f}")
    trimmed.run(HERE / "ota.sp", {"loopnets.spice": text})


if __name__ == "__main__":
    main()
