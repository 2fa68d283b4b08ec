#!/usr/bin/env python3

import argparse
import math
import os

# SEGMENT
SEGMENT_MM = 1.0
SEGMENT_DELAY = 6.0e-12  # at 1 GHz
FIT_FREQUENCY = 1.0e9
DC_RESISTANCE = 0.01  # ohm per segment
SKIN_CORNERS = (0.15e9, 1.5e9, 15.0e9)
DIELECTRIC_POLES = (0.2e9, 1.0e9, 5.0e9)

# TRACES
# The design impedance is the ladder's impedance at 1 GHz. It is set above the
# nominal impedance because the dielectric relaxation pulls the impedance seen
# at the pad down during the 200 to 300 ps plateau.
TRACES = {
    "short": {"length_mm": 50, "nominal_ohm": 45.0, "design_ohm": 46.96,
              "loss_db": 3.5, "dielectric_share": 0.75},
    "long": {"length_mm": 120, "nominal_ohm": 50.0, "design_ohm": 51.72,
             "loss_db": 7.0, "dielectric_share": 0.75},
}

# PACKAGES AND LOADS
PAD_CAPACITANCE = 200e-15
CONTROLLER_PACKAGE = {"sections": 4, "inductance": 0.5e-9, "capacitance": 0.2e-12}
DRAM_PACKAGE = {"sections": 2, "inductance": 0.5e-9, "capacitance": 0.2e-12}
DRAM_INPUT_CAPACITANCE = 1.2e-12
DRAM_DRIVER_RESISTANCE = 40.0
STUB_MM = 5
LOAD_POSITIONS_MM = (30, 60, 90, 120)

OMEGA = 2 * math.pi * FIT_FREQUENCY


def skin_impedance(omega, resistance, inductance):
    reactance = 1j * omega * inductance
    return resistance * reactance / (resistance + reactance)


def branch_admittance(omega, resistance, capacitance):
    return 1.0 / (resistance + 1.0 / (1j * omega * capacitance))


class Segment:
    def __init__(self, design_ohm, skin_scale, dielectric_scale):
        # skin sections, resistance rising as the square root of the corner
        self.skin = []
        for corner in SKIN_CORNERS:
            resistance = skin_scale * math.sqrt(corner / FIT_FREQUENCY)
            self.skin.append((resistance, resistance / (2 * math.pi * corner)))

        # dielectric branches, equal capacitance at every pole
        self.dielectric = []
        for pole in DIELECTRIC_POLES:
            resistance = 1.0 / (2 * math.pi * pole * dielectric_scale)
            self.dielectric.append((resistance, dielectric_scale))

        # Trim the outer L and C so that the 1 GHz impedance and delay stay put
        # whatever the loss amplitudes are.
        self.inductance = design_ohm * SEGMENT_DELAY - sum(
            self.skin_inductance(r, l) for r, l in self.skin)
        self.capacitance = SEGMENT_DELAY / design_ohm - sum(
            self.branch_capacitance(r, c) for r, c in self.dielectric)

    @staticmethod
    def skin_inductance(resistance, inductance):
        return skin_impedance(OMEGA, resistance, inductance).imag / OMEGA

    @staticmethod
    def branch_capacitance(resistance, capacitance):
        return branch_admittance(OMEGA, resistance, capacitance).imag / OMEGA

    def series(self, omega, lossless_conductor=False):
        if lossless_conductor:
            return 1j * omega * (self.inductance + sum(
                self.skin_inductance(r, l) for r, l in self.skin))
        impedance = DC_RESISTANCE + 1j * omega * self.inductance
        for resistance, inductance in self.skin:
            impedance += skin_impedance(omega, resistance, inductance)
        return impedance

    def shunt(self, omega, lossless_dielectric=False):
        admittance = 1j * omega * self.capacitance
        for resistance, capacitance in self.dielectric:
            if lossless_dielectric:
                admittance += 1j * omega * self.branch_capacitance(resistance, capacitance)
            else:
                admittance += branch_admittance(omega, resistance, capacitance)
        return admittance


# LOSS OF THE BARE TRACE
def multiply(first, second):
    (a, b), (c, d) = first
    (e, f), (g, h) = second
    return ((a * e + b * g, a * f + b * h), (c * e + d * g, c * f + d * h))


def trace_loss_db(segment, count, nominal_ohm, lossless_conductor=False,
                  lossless_dielectric=False):
    series = segment.series(OMEGA, lossless_conductor)
    shunt = segment.shunt(OMEGA, lossless_dielectric)
    section = multiply(((1, series), (0, 1)), ((1, 0), (shunt, 1)))
    chain = ((1, 0), (0, 1))
    for _ in range(count):
        chain = multiply(chain, section)
    (a, b), (c, d) = chain
    s21 = 2.0 / (a + b / nominal_ohm + c * nominal_ohm + d)
    return -20.0 * math.log10(abs(s21))


def bisect(function, target, low, high):
    for _ in range(200):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# The conductor part is fitted with the dielectric made lossless, then the
# dielectric amplitude brings the total to the target.
def fit_segment(name):
    trace = TRACES[name]
    count = int(round(trace["length_mm"] / SEGMENT_MM))
    design = trace["design_ohm"]
    nominal = trace["nominal_ohm"]
    conductor_target = trace["loss_db"] * (1.0 - trace["dielectric_share"])

    skin_scale = bisect(
        lambda scale: trace_loss_db(Segment(design, scale, 1e-15), count, nominal,
                                    lossless_dielectric=True),
        conductor_target, 0.0, 5.0)
    dielectric_scale = bisect(
        lambda scale: trace_loss_db(Segment(design, skin_scale, scale), count, nominal),
        trace["loss_db"], 0.0, 1e-12)

    segment = Segment(design, skin_scale, dielectric_scale)
    if segment.inductance <= 0 or segment.capacitance <= 0:
        raise SystemExit("the %s trace needs a negative outer L or C" % name)
    return segment, count


# NETLIST TEXT
def value(number):
    return "%.6g" % number


def segment_subcircuit(name, segment, lossless):
    lines = [".subckt %s a b vss" % name]
    if lossless == "conductor":
        total = segment.inductance + sum(segment.skin_inductance(r, l)
                                         for r, l in segment.skin)
        lines.append("L1 a b %s" % value(total))
    else:
        lines.append("L1 a s0 %s" % value(segment.inductance))
        lines.append("R0 s0 s1 %s" % value(DC_RESISTANCE))
        for index, (resistance, inductance) in enumerate(segment.skin, start=1):
            right = "b" if index == len(segment.skin) else "s%d" % (index + 1)
            lines.append("Rs%d s%d %s %s" % (index, index, right, value(resistance)))
            lines.append("Ls%d s%d %s %s" % (index, index, right, value(inductance)))

    lines.append("C0 b vss %s" % value(segment.capacitance))
    for index, (resistance, capacitance) in enumerate(segment.dielectric, start=1):
        if lossless == "dielectric":
            lines.append("Cd%d b vss %s" % (
                index, value(segment.branch_capacitance(resistance, capacitance))))
        else:
            lines.append("Rd%d b d%d %s" % (index, index, value(resistance)))
            lines.append("Cd%d d%d vss %s" % (index, index, value(capacitance)))
    lines.append(".ends")
    return lines


def chain(segment_name, first, last, count, prefix):
    nodes = [first] + ["%s%d" % (prefix, index) for index in range(1, count)] + [last]
    return ["X%s%d %s %s vss %s" % (prefix, index + 1, nodes[index], nodes[index + 1],
                                     segment_name)
            for index in range(count)]


def package_subcircuit(name, package):
    lines = [".subckt %s a b vss" % name]
    nodes = ["a"] + ["n%d" % index for index in range(1, package["sections"])] + ["b"]
    for index in range(package["sections"]):
        lines.append("L%d %s %s %s" % (index + 1, nodes[index], nodes[index + 1],
                                       value(package["inductance"])))
        lines.append("C%d %s vss %s" % (index + 1, nodes[index + 1],
                                        value(package["capacitance"])))
    lines.append(".ends")
    return lines


def netlist_text(lossless):
    fitted = {name: fit_segment(name) for name in TRACES}
    text = ["* Generated by channel/make_channel.py, do not edit", ""]
    if lossless:
        text += ["* Variant with a lossless %s, for the loss split only" % lossless, ""]

    text.append("* TRACE SEGMENTS")
    for name, (segment, count) in fitted.items():
        text.append("* %s: %s ohm and %g ps at 1 GHz per %g mm, %d segments" % (
            name, value(TRACES[name]["design_ohm"]), SEGMENT_DELAY * 1e12, SEGMENT_MM,
            count))
        text += segment_subcircuit("segment_%s" % name, segment, lossless)
        text.append("")

    text.append("* BARE TRACES")
    for name, (segment, count) in fitted.items():
        text.append(".subckt trace_%s a b vss" % name)
        text += chain("segment_%s" % name, "a", "b", count, "t")
        text.append(".ends")
        text.append("")

    text.append("* PACKAGES")
    text += package_subcircuit("controller_package", CONTROLLER_PACKAGE)
    text += package_subcircuit("dram_package", DRAM_PACKAGE)
    text.append("")

    text.append("* DRAM PIN")
    text.append("* Receiver input, driver drain and ESD of one DRAM")
    text.append(".subckt dram_receiver pin vss")
    text.append("C1 pin vss %s" % value(DRAM_INPUT_CAPACITANCE))
    text.append(".ends")
    text.append("")
    text.append("* Read driver of the DRAM, src is driven by the bench's own source")
    text.append(".subckt dram_driver pin src")
    text.append("R1 src pin %s" % value(DRAM_DRIVER_RESISTANCE))
    text.append(".ends")
    text.append("")

    text.append("* CHANNELS")
    text.append(".subckt chan_short pad dram vss")
    text.append("Cpad pad vss %s" % value(PAD_CAPACITANCE))
    text.append("Xcontroller pad near vss controller_package")
    text.append("Xtrace near far vss trace_short")
    text.append("Xpackage far dram vss dram_package")
    text.append("Xdram dram vss dram_receiver")
    text.append(".ends")
    text.append("")

    text.append(".subckt chan_long pad dram1 dram2 dram3 dram4 vss")
    text.append("Cpad pad vss %s" % value(PAD_CAPACITANCE))
    text.append("Xcontroller pad tap0 vss controller_package")
    position = 0
    for load, tap in enumerate(LOAD_POSITIONS_MM, start=1):
        count = int(round((tap - position) / SEGMENT_MM))
        text += chain("segment_long", "tap%d" % (load - 1), "tap%d" % load, count,
                      "m%d_" % load)
        stub = int(round(STUB_MM / SEGMENT_MM))
        text += chain("segment_long", "tap%d" % load, "stub%d" % load, stub, "s%d_" % load)
        text.append("Xpackage%d stub%d dram%d vss dram_package" % (load, load, load))
        text.append("Xdram%d dram%d vss dram_receiver" % (load, load))
        position = tap
    text.append(".ends")
    return "\n".join(text) + "\n"


def report():
    for name, trace in TRACES.items():
        segment, count = fit_segment(name)
        nominal = trace["nominal_ohm"]
        total = trace_loss_db(segment, count, nominal)
        conductor = trace_loss_db(segment, count, nominal, lossless_dielectric=True)
        dielectric = trace_loss_db(segment, count, nominal, lossless_conductor=True)
        print("%s: %.3f dB at 1 GHz, %.3f dB with a lossless dielectric, "
              "%.3f dB with lossless conductors" % (name, total, conductor, dielectric))
        print("  L1 %s, C0 %s" % (value(segment.inductance), value(segment.capacitance)))
        print("  skin R||L: %s" % ", ".join(
            "%s||%s" % (value(r), value(l)) for r, l in segment.skin))
        print("  dielectric R+C: %s" % ", ".join(
            "%s+%s" % (value(r), value(c)) for r, c in segment.dielectric))


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    parser = argparse.ArgumentParser(description="Write the board channel netlists.")
    parser.add_argument("--out", default=os.path.join(here, "channel.sp"),
                        help="netlist to write (default channel/channel.sp)")
    parser.add_argument("--lossless", choices=("conductor", "dielectric"),
                        help="write a variant without that loss, for the loss split")
    parser.add_argument("--report", action="store_true",
                        help="print the fitted values and the loss split, write nothing")
    arguments = parser.parse_args()

    if arguments.report:
        report()
        return
    text = netlist_text(arguments.lossless)
    with open(arguments.out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
