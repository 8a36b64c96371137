"""power bench (command): supply power in normal mode, and each block's current from vdd.

The whole filter at the middle trim code 16, no differential input, test mode off, 2 pF loads
(benches/power.sp.in), in a 3 us transient; every figure is a mean over 1 to 3 us:
  mw                 -(supply current) x vdd, in mW
  ua_rails           bias_gen's pass devices onto vc1 and vc2: the twelve transconductors'
                     cells and feedforward, plus bias_gen's own 2 uA vx divider on vc1
  ua_cells_vdd       the twelve transconductors' own devices on vdd (regulated-cascode
                     amplifier loads and mirrors, CMFB tails)
  ua_transconductors ua_rails + ua_cells_vdd (eleven in the core and the replica)
  ua_out_buffer, ua_comparator, ua_neg_gm   each block's devices on vdd
  ua_bias_gen        the rest: the total less all the above
A block's devices on vdd are found in the netlist that signoff simulates, by their nets: every
MOS of the block's subcircuit with its drain or source on vdd (for the rails, with the other end
on vc1 or vc2), in every instance of the block. So an extracted cell, renumbered and split into
fingers, is summed as its schematic is.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import netlist  # noqa: E402
from benchlib import BenchError  # noqa: E402
from netlist import NetlistError  # noqa: E402

TEMPLATE = os.path.join(benchlib.ROOT, "benches", "power.sp.in")

# (vector, cell, far ends of the channel or None for any)
SUMS = [
    ("irail", "bias_gen", ("vc1", "vc2")),
    ("icell", "transconductor", None),
    ("ibuf", "out_buffer", None),
    ("icmp", "test_comparator", None),
    ("ineg", "neg_gm", None),
]


def circuit_text(netlist_path):
    """The cells as simulated, the levels above and the harness: what the bench's deck holds."""
    texts = []
    for path in [netlist_path] + [os.path.join(benchlib.ROOT, top) for top in benchlib.TOPS]:
        try:
            with open(path) as stream:
                texts.append(stream.read())
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error}") from None
    return "\n".join(texts + [benchlib.HARNESS])


def probes(text):
    """(save lines, let lines) summing each block's current from vdd, and {vector: devices a
    cell}."""
    try:
        cells, top = netlist.parse(text)
        saves, lets, counts = [], [], {}
        for vector, name, far in SUMS:
            if name not in cells:
                raise BenchError(f"the netlist holds no subcircuit {name}")
            paths = netlist.instance_paths(cells, top, name)
            devices = netlist.supply_devices(cells[name], "vdd", far)
            if not paths or not devices:
                raise BenchError(f"{name}: {len(paths)} instances, {len(devices)} devices on vdd")
            counts[vector] = (len(paths), len(devices))
            lets.append(f"let {vector} = 0 * itot")
            for path in paths:
                for device in devices:
                    current = netlist.channel_current(path, device)
                    saves.append(f"save {current}")
                    lets.append(f"let {vector} = {vector} + {current}")
    except NetlistError as error:
        raise BenchError(f"netlist: {error}") from None
    return "\n".join(saves), "\n".join(lets), counts


def body():
    bench = benchlib.Signoff()
    title, text = benchlib.template(TEMPLATE)
    saves, lets, counts = probes(circuit_text(bench.netlist))
    for vector, (instances, devices) in counts.items():
        print(f"{vector}: {instances} instances, {devices} devices on vdd each")
    deck = benchlib.filter_deck(bench.header, bench.netlist, benchlib.HARNESS + benchlib.fill(text, saves=saves, sums=lets),
                                title)
    log = benchlib.run(bench.dir, "power", deck)
    found = benchlib.values(log)
    for name in ("mw", "ua_rails", "ua_cells_vdd", "ua_transconductors", "ua_out_buffer", "ua_comparator",
                 "ua_neg_gm", "ua_bias_gen"):
        print(f"{name} = {benchlib.need(found, name):.6g}")


if __name__ == "__main__":
    benchlib.main(body)
