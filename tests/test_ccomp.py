from pathlib import Path

import numpy as np

from wavestc import characterise, spice
from wavestc.kit import Kit, read_corners

CELL = "sky130_fd_sc_hd__buf_8"
ROOT = Path(__file__).resolve().parent.parent / "build"

# Output ramp: 100 mV around VDD/2 over 2 ns, after 1 ns of rest
STEP = 0.05
RAMP_START = 1e-9
RAMP_END = 3e-9
SWEEP_STEP = 0.002


def ac_lines(vdd):
    """The C_comp lines of the characterisation deck for an output held high."""
    text = spice.render(characterise.DECKS / "characterise_ac_arc.control", {
        "arc": "A", "k": 1, "high_input": vdd, "low_input": 0.0,
        "ac_frequency": characterise.AC_FREQUENCY})
    lines = text.splitlines()
    first = lines.index(f"alter vacin1 dc={vdd}")
    last = lines.index("print ccomphigh1")
    return lines[first:last + 1]


def test_c_comp_by_ac_matches_a_charge_ramp():
    kit = Kit()
    corner = next(corner for corner in read_corners(kit=kit) if corner.name == "tt_025C_1v80")
    vdd = corner.vdd
    ports = {"A": "acin1", "X": "acout1", **characterise.SUPPLY_NODES}
    low, high = vdd / 2 - STEP, vdd / 2 + STEP
    deck = "\n".join([
        f"* wavestc C_comp of {CELL} by AC and by a charge ramp",
        f'.lib "{kit.model_library}" {corner.process}',
        '.include "cell.spice"',
        f".temp {corner.temp}",
        f".param vdd={vdd}",
        "vpwr vpwr 0 {vdd}",
        "vacin1 acin1 0 dc 0",
        f"xac1 {' '.join(ports[port] for port in kit.subckt_ports(CELL))} {CELL}",
        f"vacout1 acout1 0 dc {{vdd/2}} ac 1 "
        f"pwl(0 {low} {RAMP_START} {low} {RAMP_END} {high})",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        *ac_lines(vdd),
        f"dc vacout1 {low - 4 * SWEEP_STEP} {high + 4 * SWEEP_STEP} {SWEEP_STEP}",
        "wrdata dc.txt i(vacout1)",
        f"tran 1p {RAMP_END + RAMP_START} 0 5p",
        "wrdata ramp.txt v(acout1) i(vacout1)",
        ".endc", ".end"]) + "\n"
    run = spice.run(deck, "ccomp_buf_8", kit, ["dc.txt", "ramp.txt"], ROOT,
                    {"cell.spice": characterise.netlist_text(kit, CELL)})
    c_ac = characterise.printed_values(run.log_text)["ccomphigh1"]

    # The ramp current less the DC current at the same voltage is C·dV/dt
    sweep = run.table("dc.txt")
    ramp = run.table("ramp.txt")
    time, voltage, current = ramp["time"], ramp["v(acout1)"], ramp["i(vacout1)"]
    steady = np.interp(voltage, sweep["v-sweep"], sweep["i(vacout1)"])
    middle = (time > RAMP_START + 0.25 * (RAMP_END - RAMP_START)) & \
             (time < RAMP_END - 0.25 * (RAMP_END - RAMP_START))
    slope = (high - low) / (RAMP_END - RAMP_START)
    c_ramp = -np.mean(current[middle] - steady[middle]) / slope

    assert np.count_nonzero(middle) > 20
    assert c_ramp > 0
    assert abs(c_ac - c_ramp) < 0.1 * c_ramp, (c_ac, c_ramp)
