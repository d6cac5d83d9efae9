import dataclasses
import math

from spicetiles.sizing import ladder, opamp, tables
from spicetiles.sizing.opamp import CORNERS, REGIONS, worst
from spicetiles.tech.spice import read_corners


def table(header: list, rows: list) -> list:
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def devices(sizing, lad) -> list:
    bias = opamp.operating_point(sizing, "tt", REGIONS[1])
    rows = []
    for device in sizing.devices:
        current = bias.currents.get(device.name)
        rows.append([device.name, device.flavour, f"{device.w:g}", f"{device.l:g}", device.fingers, f"{device.finger_w:g}",
                     "source" if device.body == "source" else "rail", f"{current * 1e6:.1f}" if current else "",
                     device.role])
    for device in (lad.switch_n, lad.switch_p, lad.complement_n, lad.complement_p):
        rows.append([device.name, device.flavour, f"{device.w:g}", f"{device.l:g}", device.fingers, f"{device.finger_w:g}",
                     "rail", "", device.role])
    header = ["Device", "Type", "W (um)", "L (um)", "Fingers", "Finger W (um)", "Body", "Current at tt (uA)", "Role"]
    lines = ["Devices, sized at tt. Currents at 1.65 V common mode; the pairs' current is one side's.", ""]
    lines += table(header, rows)
    lines += [f"Miller capacitors CM1 and CM2: {sizing.miller * 1e12:.3g} pF each.", ""]
    damping = sizing.damping
    lines += [f"Damping network across M12: RD, res_high_po {damping.w:g} by {damping.l:g} um, "
              f"{damping.ohms('tt') / 1e3:.2f} kOhm at tt, and CD, {damping.capacitance * 1e15:.0f} fF.", ""]
    return lines


def rings(sizing) -> list:
    """The least damped pole pair of the follower with and without the damping network."""
    bare = dataclasses.replace(sizing, damping=None)
    rows = []
    for corner in CORNERS:
        for vcm in REGIONS:
            found, without = opamp.ring(sizing, corner, vcm), opamp.ring(bare, corner, vcm)
            rows.append([corner, f"{vcm:g}", f"{without.frequency / 1e6:.0f}", f"{without.damping:.3f}",
                         f"{found.frequency / 1e6:.0f}", f"{found.damping:.3f}"])
    return ["Ring of the follower, the least damped pole pair above "
            f"{opamp.RING_LEAST / 1e6:g} MHz with 2 pF and {opamp.RING_LOAD / 1e3:g} kOhm on OUT.", ""] + table(
        ["Corner", "Common mode (V)", "Without RD and CD (MHz)", "Damping", "With them (MHz)", "Damping"], rows)


def corners(sizing, lad) -> list:
    rows = {name: [] for name in (
        "DC gain, least of the three points (dB)", "Unity gain, PMOS pair alone at 0.3 V (MHz)",
        "Unity gain, both pairs at 1.65 V (MHz)", "Unity gain, NMOS pair alone at 3.0 V (MHz)",
        "Non-dominant pole at 1.65 V, unity gain times tan(PM) (MHz)", "Phase margin, least of the three points (deg)",
        "Phase margin behind the ladder, least (deg)",
        "Phase margin behind the ladder without the INP capacitor, least (deg)", "Quiescent current from VDD, greatest (uA)",
        "Output quiescent current at 1.65 V (uA)", "Slew rate, both pairs, output below the takeover (V/us)",
        "Slew rate, NMOS pair alone, output above the takeover (V/us)", "Takeover of the slewing pairs (V)",
        "Common-mode overlap of the pairs (mV)", "Pairs' gate voltages and tails' saturation voltages, summed (V)",
        "Least headroom (mV)")}
    for corner in CORNERS:
        loops = {vcm: opamp.loop(sizing, corner, vcm) for vcm in REGIONS}
        behind = {vcm: opamp.loop(sizing, corner, vcm, lad.unit(corner), lad.shunt) for vcm in REGIONS}
        bare = {vcm: opamp.loop(sizing, corner, vcm, lad.unit(corner)) for vcm in REGIONS}
        biases = {vcm: opamp.operating_point(sizing, corner, vcm) for vcm in REGIONS}
        room = {(name, vcm): value for vcm, bias in biases.items() for name, value in bias.headroom.items()}
        (name, vcm), least = worst(room)
        rate = opamp.slew(sizing, corner)
        values = [
            f"{worst({vcm: found.gain_db for vcm, found in loops.items()})[1]:.1f}",
            f"{loops[0.3].ugf / 1e6:.1f}", f"{loops[1.65].ugf / 1e6:.1f}", f"{loops[3.0].ugf / 1e6:.1f}",
            f"{loops[1.65].non_dominant / 1e6:.0f}",
            f"{worst({vcm: found.phase_margin for vcm, found in loops.items()})[1]:.1f}",
            f"{worst({vcm: found.phase_margin for vcm, found in behind.items()})[1]:.1f}",
            f"{worst({vcm: found.phase_margin for vcm, found in bare.items()})[1]:.1f}",
            f"{worst({vcm: bias.supply for vcm, bias in biases.items()}, lowest=False)[1] * 1e6:.0f}",
            f"{biases[1.65].currents['MON'] * 1e6:.0f}",
            f"{rate.both / 1e6:.1f}", f"{rate.single / 1e6:.1f}", f"{rate.takeover:.2f}",
            f"{opamp.overlap(sizing, corner) * 1e3:.0f}",
            f"{opamp.corner_vdd(corner) - opamp.overlap(sizing, corner):.2f}",
            f"{least * 1e3:.0f} ({name} at {vcm} V)",
        ]
        for row, value in zip(rows.values(), values):
            row.append(value)
    return ["Figures at each tabulated corner, with 2 pF on OUT.", ""] + table(
        ["Figure", *CORNERS], [[name, *values] for name, values in rows.items()])


def headroom(sizing) -> list:
    names = list(opamp.operating_point(sizing, "tt", REGIONS[1]).headroom)
    rows = []
    for name in names:
        row = [name]
        for corner in CORNERS:
            found = {vcm: opamp.operating_point(sizing, corner, vcm).headroom.get(name) for vcm in REGIONS}
            row.append(f"{worst({vcm: value for vcm, value in found.items() if value is not None})[1] * 1e3:.0f}")
        rows.append(row)
    return ["Headroom above saturation in mV, least of the three common-mode points where the device conducts.", ""] + table(
        ["Stack or device", *CORNERS], rows)


def settling_corners() -> tuple:
    """The tabulated corners of the limits file with high R and C, where the INP node and the Miller capacitors are slowest."""
    found = {name for name, corner in read_corners().items() if corner.res == "high" and corner.cap == "high"}
    return tuple(corner for corner in CORNERS if corner in found)


def settling(sizing, lad) -> list:
    rows = []
    rise, fall = worst_settling(sizing, lad), worst_settling(sizing, lad, "fall")
    for corner in settling_corners():
        found = opamp.settling(sizing, corner, lad.unit(corner), lad.shunt)
        rate = opamp.slew(sizing, corner)
        rows.append([corner, f"{rate.single / 1e6:.1f}", f"{rate.single_p / 1e6:.1f}", f"{rate.takeover:.2f}",
                     f"{rate.takeover_fall:.2f}", f"{found.node_tau * 1e9:.1f}",
                     f"{found.rise.slewing * 1e9:.0f}", f"{found.rise.linear * 1e9:.0f}", f"{found.rise.settling * 1e9:.0f}",
                     f"{found.fall.slewing * 1e9:.0f}", f"{found.fall.linear * 1e9:.0f}", f"{found.fall.settling * 1e9:.0f}"])
    return ["Settling of the follower behind the ladder's unit and INP capacitor, step from 0 to 3.094 V and back, "
            "at the tabulated corners with high R and C.", ""] + table(
        ["Corner", "NMOS pair alone (V/us)", "PMOS pair alone (V/us)", "Rising takeover (V)", "Falling takeover (V)",
         "INP node tau (ns)", "Rise slewing (ns)", "Rise linear (ns)", "Rise settling (ns)", "Fall slewing (ns)",
         "Fall linear (ns)", "Fall settling (ns)"], rows) + [
        f"The slowest rising edge settles in {rise[1] * 1e9:.0f} ns at {rise[0]}, the slowest falling edge in "
        f"{fall[1] * 1e9:.0f} ns at {fall[0]}.", ""]


def worst_settling(sizing, lad, edge: str = "rise") -> tuple:
    """The corner and time of the slowest edge over the corners with high R and C."""
    return worst({corner: getattr(opamp.settling(sizing, corner, lad.unit(corner), lad.shunt), edge).settling
                  for corner in settling_corners()}, lowest=False)


def offset(sizing) -> list:
    terms = opamp.offset_terms({device.name: device for device in sizing.devices}, sizing["MIN"], sizing["MIP"])
    rows = [[name, f"{value * 1e3:.3f}"] for name, value in terms.items()]
    rows.append(["Offset difference, NMOS pair alone minus PMOS pair alone", f"{opamp.offset_difference(terms) * 1e3:.3f}"])
    return ["Sigma of the offset difference at tt, from the kit's sw_mm_vth0 as one device's sigma.", ""] + table(
        ["Part", "Sigma (mV)"], rows)


def end_codes(sizing) -> list:
    found = opamp.end_codes(sizing)
    rows = []
    for name, budget in opamp.END_CODES.items():
        rows.append([name, f"{budget['sink'] * 1e6:.0f}", f"{found[name]['vol'] * 1e3:.1f}", f"{budget['vol'] * 1e3:.0f}",
                     f"{budget['source'] * 1e6:.0f}", f"{found[name]['voh']:.3f}", f"{budget['voh']:.3f}",
                     "yes" if found[name]["meets"] else "no"])
    return ["Output at the end codes at ss_hot.", ""] + table(
        ["Ladder", "Sink (uA)", "VOL (mV)", "VOL budget (mV)", "Source (uA)", "VOH (V)", "VOH budget (V)", "Meets"], rows)


def ladder_figures(sizing, lad) -> list:
    rows = []
    for corner in CORNERS:
        unit = lad.unit(corner)
        on_n, on_p = ladder.on_resistance(lad.switch_n, corner), ladder.on_resistance(lad.switch_p, corner)
        vdd = opamp.corner_vdd(corner)
        levels = ladder.outputs(unit, on_n, on_p, vdd)
        inl, dnl = ladder.linearity(levels, vdd)
        bias = opamp.operating_point(sizing, corner, REGIONS[1])
        gates = opamp.input_gates(sizing, bias)
        pole = 1 / (2 * math.pi * unit * gates / 2)
        rows.append([corner, f"{unit / 1e3:.2f}", f"{on_n:.0f}", f"{on_p:.0f}", f"{100 * max(on_n, on_p) / (2 * unit):.2f}",
                     f"{ladder.carry_dnl(levels, vdd):+.3f}", f"{inl:.3f}", f"{dnl:.3f}", f"{pole / 1e6:.0f}",
                     f"{ladder.ladder_current(unit, on_n, on_p, vdd) * 1e6:.0f}"])
    lines = [f"Ladder unit: res_high_po {lad.unit_w:g} um wide and {lad.unit_l:g} um long; "
             "R is one unit and 2R two in series.",
             f"Leg switches {lad.switch_n.name} and {lad.switch_p.name} and the bit complement inverter "
             f"{lad.complement_n.name} and {lad.complement_p.name} are in the device table. "
             f"INP capacitor to VSS: {lad.shunt * 1e12:.2f} pF.", ""]
    return lines + table(["Corner", "R (kOhm)", "NMOS switch (Ohm)", "PMOS switch (Ohm)", "Switch share of 2R (%)",
                          "DNL at 7 to 8 (LSB)", "INL (LSB)", "DNL (LSB)", "Pole of R and INP gates (MHz)",
                          "VREF current, greatest (uA)"], rows)


def unit_choice(sizing, lad) -> list:
    rows = []
    for length in sorted({lad.unit_l, 20.0, 10.0, 5.0}, reverse=True):
        unit = tables.resistor("tt").ohms(lad.unit_w, length)
        switch_n, switch_p = ladder.switches(tables.resistor("ss_hot").ohms(lad.unit_w, length))
        on_n, on_p = ladder.on_resistance(switch_n, "tt"), ladder.on_resistance(switch_p, "tt")
        rows.append([f"{length:g}", f"{unit / 1e3:.2f}", f"{ladder.bare_margin(sizing, length):.1f}",
                     f"{switch_n.w:g}", f"{switch_p.w:g}", f"{ladder.ladder_current(unit, on_n, on_p, 3.3) * 1e6:.0f}"])
    return [f"Units of {lad.unit_w:g} um width, without the INP capacitor. The phase margin is the least over the corners "
            "and common-mode points.", ""] + table(
        ["Unit length (um)", "R at tt (kOhm)", "Phase margin behind the ladder (deg)", "NMOS switch W (um)",
         "PMOS switch W (um)", "VREF current at tt, greatest (uA)"], rows)


def compensation_choice(sizing, lad) -> list:
    rows = []
    for target in (12e6, 10e6, opamp.NMOS_UNITY_GAIN_TARGET):
        other = opamp.size_opamp(sizing.kit, opamp.SIZED_END_CODES, opamp.LENGTH["output"], target)
        margins = {(corner, vcm): opamp.loop(other, corner, vcm, lad.unit(corner), lad.shunt).phase_margin
                   for corner in CORNERS for vcm in REGIONS}
        (corner, vcm), least = worst(margins)
        slowest, time = worst_settling(other, lad)
        rows.append([f"{target / 1e6:g}", f"{other.miller * 1e12:.3g}", f"{least:.1f} ({corner} at {vcm} V)",
                     f"{time * 1e9:.0f} ({slowest})"])
    return ["Miller capacitors for other unity-gain frequencies of the NMOS pair alone at ss_hot, with the ladder's unit "
            "and INP capacitor ahead of the follower.", ""] + table(
        ["Unity gain (MHz)", "CM1 and CM2 (pF)", "Least phase margin behind the ladder (deg)",
         "Slowest rising settling (ns)"], rows)


def end_code_choice(sizing) -> list:
    rows = []
    for length in (opamp.LENGTH["output"], 1.0):
        try:
            other = opamp.size_opamp(sizing.kit, tuple(opamp.END_CODES), length)
        except opamp.SizingError as error:
            rows.append([f"{length:g}", "", "", f"refused: {error}"])
            continue
        margins = {(corner, vcm): opamp.loop(other, corner, vcm).phase_margin for corner in CORNERS for vcm in REGIONS}
        margin = worst(margins)[1]
        rows.append([f"{length:g}", f"{other['MON'].w:g}", f"{other['MOP'].w:g}", f"least phase margin {margin:.1f} deg"])
    return ["Output devices sized for the 6-bit end codes as well as the 4-bit ones.", ""] + table(
        ["Output L (um)", "MON W (um)", "MOP W (um)", "Outcome"], rows)


def report(kit: str = "sky130") -> str:
    sizing = opamp.size_opamp(kit)
    lad = ladder.size_ladder(sizing, kit)
    lines = devices(sizing, lad) + corners(sizing, lad) + compensation_choice(sizing, lad) + rings(sizing)
    lines += headroom(sizing)
    lines += settling(sizing, lad)
    lines += offset(sizing) + end_codes(sizing) + end_code_choice(sizing) + ladder_figures(sizing, lad) + [""]
    lines += unit_choice(sizing, lad)
    return "\n".join(lines)
