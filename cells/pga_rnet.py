#!/usr/bin/env python3
# ==============================================================================
# pga_rnet.py    Writes the gain network schematic pga_rnet.sch
# ==============================================================================
"""Type out cells/pga_rnet.sch, the rppd strings, their tap switches and the trim.

Sizes and their reasons:

* Unit resistor, rppd 4.0 um x 5.9 um, about 400 Ohm (260 Ohm/sq plus the
  contacts). The ratio error at gain 16 is 0.44 times the sigma of one unit,
  1.5 % um / sqrt(W L), so 4 um x 5.9 um gives 0.41 % at 3 sigma against the
  0.5 % budget. Every segment uses this one unit so the ratios track over
  temperature and res corner.
* Segments from the input pin: 90/17, 80/17, 8, 12, 15 and 45 units, taps
  at Rtot / (1 + G) for G = 16, 8, 4, 2, 1. The fractions 5/17 and 12/17 are
  seven-unit series-parallel groups, 103 units a side.
* Tap switch, transmission gate NMOS 18 um / 0.45 um and PMOS 64 um / 0.4 um,
  four fingers. On resistance 175 Ohm at ss, 3.0 V, -40 C (221 Ohm at 85 C)
  over VDD/2 +/- 0.25 V against 250 Ohm. An open gate adds 26 fF and the
  closed one 77 fF at the virtual ground, so five switches and the 30 fF
  wire load come to 0.21 pF against 0.25 pF. The drain (the smaller
  diffusion with an even finger count) faces the virtual ground.
* The string itself adds 0.24 pF (tap 0) to 0.30 pF (tap 4) at the virtual
  ground through the closed switch. It is distributed along the feedback
  resistors and is not part of the switch figure.
* Control inverters, NMOS 1 um / 0.45 um and PMOS 2 um / 0.4 um, static
  drive of the switch gates only.

Gain trim. One 6-bit voltage-mode R-2R ladder a side has its legs switched
between outp and outn, so its output sits at the output common mode plus
vod c / 64 (string P) or minus it (string N). Each ladder output feeds the
attenuator through R1, and R_O carries the attenuated voltage as a current
into the tap that the gain code selects. The OTA outputs drive the legs at a low
impedance, so no code loads the attenuator differently (failure F41).

* Values. R = 200 kOhm, legs 2R, R1 = R, so R_A = R + R1 = 400 kOhm,
  R_B = 57 kOhm between ap and an, R_T = R_O = 400 kOhm. With R_O's load
  the divider is alpha = (R_B/2 || R_O) / (R_A + R_B/2 || R_O) = 0.06236.
* Nominal step, step(G) = alpha Rfb(G) / (32 R_T) with Rfb = 18.0, 24.0,
  28.8, 32.0 and 33.88 kOhm: 0.00877, 0.01169, 0.01403, 0.01559 and
  0.01651 % of gain at gains 1 to 16. Before the tap selector the closed
  tap switch raised the step by about Ron / Rin, 1 % (gain 1) to 6 %
  (gain 16) at tt, with the largest step 0.0185 % of gain and the range at
  gain 16 -0.556 % to +0.545 % (make trim-steps, fast). With the selector
  the steps at tt lie within 0.957 to 1.031 of nominal (trim bench).
* Ladder unit, rppd 0.5 um x 393.6 um, 200 kOhm. The contacts are 0.07 %
  of it, so it rises 2.1 % from -40 to 85 C against 1.5 % for the string
  unit, and the step falls by 0.6 % over that range. Mismatch,
  1.5 % um / sqrt(W L), gives 0.11 % a unit and smm_w, 0.01 um^1.5 over
  sqrt(L) and W, 0.10 %, so about 0.15 % a unit. R_B is the same width,
  0.5 um x 112 um.
* The part of the ladders' load on the outputs that changes with the code
  moves the gain through the loop's finite gain. With this unit the steps
  stay within 0.99 to 1.12 of nominal at every gain and corner (make
  trim-steps). A 50 kOhm unit gave 0.91 to 1.15 at tt (failure F42).
* Leg switch, transmission gate NMOS 4 um / 0.45 um and PMOS 12 um / 0.4 um,
  two fingers, about 1 kOhm at ss, 3.0 V and 85 C. In series with 400 kOhm
  it moves the gain by 0.023 of a step at most (trim_switch bench). The
  termination has the same gate, always closed, so every leg sees the same
  Ron.
* Tap selector. R_O ends on a trim point that a selector of twice the leg
  switch's size (NMOS 8 um, PMOS 24 um, four fingers) joins to the tap of
  the gain code, gated by close0..4 as
  the tap switches are. The trim current then enters the string at the tap
  and never flows through the tap switch, whose 110 to 221 Ohm would scale
  the step by Ron / (Rin || Rfb), 5 % at gain 16, and move the gain at code
  -32 by up to 0.6 of a step between 27 C, 3.3 V and the supply and
  temperature ends (failure F49). In series with 400 kOhm the selector's
  Ron moves it by under a tenth of a step at either end of the code.
* Sign leg. trim5 is inverted before its leg, so the six pins low (as the
  level shifters leave them with vdd_core absent) give the centre code.
"""

import sys
from pathlib import Path

UNIT_W = "4e-6"
UNIT_L = "5.9e-6"

TG_NMOS_W = "18u"
TG_PMOS_W = "64u"
TG_FINGERS = 4

PORTS = [
    ("ipin", "inp"), ("ipin", "inn"), ("iopin", "outp"), ("iopin", "outn"),
    ("iopin", "vgp"), ("iopin", "vgn"),
    ("ipin", "tap0"), ("ipin", "tap1"), ("ipin", "tap2"), ("ipin", "tap3"),
    ("ipin", "tap4"),
    ("ipin", "trim0"), ("ipin", "trim1"), ("ipin", "trim2"), ("ipin", "trim3"),
    ("ipin", "trim4"), ("ipin", "trim5"),
    ("iopin", "vdd"), ("iopin", "vss"),
]

# segments from the input pin, whole units and fractional group
SEGMENTS = [(5, "5/17"), (4, "12/17"), (8, None), (12, None), (15, None), (45, None)]
TAP_AFTER_SEGMENT = [4, 3, 2, 1, 0, None]

WIRE_LOADS = [("vgp", "30f"), ("vgn", "30f"), ("inp", "20f"), ("inn", "20f"),
              ("outp", "20f"), ("outn", "20f"), ("ap", "20f"), ("an", "20f"),
              ("ptrim", "20f"), ("ntrim", "20f")]

# trim attenuator and ladders
TRIM_W      = "0.5e-6"
TRIM_UNIT_L = "393.6e-6"
TRIM_RB_L   = "112e-6"
TRIM_BITS   = 6
TRIM_NMOS_W = "4u"
TRIM_PMOS_W = "12u"
TRIM_FINGERS = 2


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, body, x, y, size=0.2):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=1):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} lab={net}}}")

    def pin(self, kind, net, x, y):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")

    def resistor(self, name, x, y, plus, minus, w=UNIT_W, l=UNIT_L):
        self.lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} "
            f"l={l} model=rppd body=vss spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)

    def mos(self, kind, name, x, y, drain, gate, source, body, w, l, fingers=1):
        self.lines.append(
            f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name} "
            f"l={l} w={w} ng={fingers} m=1 model=sg13_hv_{kind} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "nmos" else (source, drain)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate, flip=0)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, body)

    def capacitor(self, name, x, y, net, value):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cparasitic C={value} spiceprefix=X}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")


# ------------------------------------------------------------------------------
# Strings
# ------------------------------------------------------------------------------

def build_string(sheet, side, start, end, y0, counter):
    """Place one string, returning the next resistor number."""
    nodes = 0

    def node():
        nonlocal nodes
        nodes += 1
        return f"{side}n{nodes}"

    def unit(plus, minus):
        nonlocal counter
        x = 100 + 60 * ((counter - 1) % 103)
        sheet.resistor(f"R{counter}", x, y, plus, minus)
        counter += 1

    y = y0
    here = start
    for index, (units, group) in enumerate(SEGMENTS):
        tap = TAP_AFTER_SEGMENT[index]
        stop = f"{side}tap{tap}" if tap is not None else end
        chain_end = node() if group else stop
        for step in range(units):
            nxt = chain_end if step == units - 1 else node()
            unit(here, nxt)
            here = nxt
        if group == "5/17":
            # three in parallel with (two in series, then two in parallel)
            for _ in range(3):
                unit(here, stop)
            a, b = node(), node()
            unit(here, a)
            unit(a, b)
            unit(b, stop)
            unit(b, stop)
        elif group == "12/17":
            # one unit in parallel with 2.4 u = 2 + (1 || 1 || 2)
            unit(here, stop)
            a, b, c = node(), node(), node()
            unit(here, a)
            unit(a, b)
            unit(b, stop)
            unit(b, stop)
            unit(b, c)
            unit(c, stop)
        here = stop
    return counter


# ------------------------------------------------------------------------------
# Switches and control
# ------------------------------------------------------------------------------

def build_switches(sheet, y0):
    x = 100
    for tap in range(5):
        for side, vg in (("p", "vgp"), ("n", "vgn")):
            sheet.mos("nmos", f"MN{side}{tap}", x, y0, vg, f"close{tap}",
                      f"{side}tap{tap}", "vss", TG_NMOS_W, "0.45u", TG_FINGERS)
            sheet.mos("pmos", f"MP{side}{tap}", x + 150, y0, vg, f"closeb{tap}",
                      f"{side}tap{tap}", "vdd", TG_PMOS_W, "0.4u", TG_FINGERS)
            sheet.text(f"Tap {tap} switch of string {side.upper()}.\n"
                       "Sized for Ron and capacitance.", x, y0 + 50)
            x += 400


def inverter(sheet, name, x, y, a, out, nmos_w="1u", pmos_w="2u", note="Static gate drive."):
    sheet.mos("nmos", f"MN{name}", x, y + 100, out, a, "vss", "vss", nmos_w, "0.45u")
    sheet.mos("pmos", f"MP{name}", x, y, out, a, "vdd", "vdd", pmos_w, "0.4u")
    sheet.text(note, x + 60, y + 50)


def build_control(sheet, y0):
    x = 100

    # taps 1..4 follow their inputs
    for tap in range(1, 5):
        inverter(sheet, f"b{tap}", x, y0, f"tap{tap}", f"closeb{tap}", "2u", "1u",
                 "Skewed low, to about 1.2 V.\nA falling tap opens below\nthe NOR threshold.")
        inverter(sheet, f"c{tap}", x + 200, y0, f"closeb{tap}", f"close{tap}")
        x += 450

    # tap 0 closes when tap0 is high or no other tap is
    y = y0
    sheet.text("close0 = tap0 OR NOR(tap1..tap4) OR NOR(close1..close4), so one\n"
               "tap stays closed while vdd_core is absent or ramping. The early\n"
               "NOR trips near 1.7 V and the tap inverters near 1.2 V, so tap 0\n"
               "closes before a slowly falling tap opens. The late NOR opens\n"
               "tap 0 only after a rising tap has closed.", x, y - 140, 0.3)
    for group, inputs in (("none", "tap"), ("late", "close")):
        series = ["vdd", f"{group}_s1", f"{group}_s2", f"{group}_s3", group]
        pmos_w = "8u" if group == "none" else "2u"
        for k in range(4):
            sheet.mos("pmos", f"MP{group}{k + 1}", x + 150 * k, y, series[k + 1],
                      f"{inputs}{k + 1}", series[k], "vdd", pmos_w, "0.4u")
            sheet.mos("nmos", f"MN{group}{k + 1}", x + 150 * k, y + 100, group,
                      f"{inputs}{k + 1}", "vss", "vss", "0.5u", "0.45u")
        note = ("NOR of tap1..tap4. Wide series PMOS put\nits threshold near 1.7 V."
                if group == "none" else "NOR of close1..close4. Static, minimum drive.")
        sheet.text(note, x, y + 160)
        x += 650
    sheet.mos("pmos", "MPor1", x, y, "or_s1", "tap0", "vdd", "vdd", "3u", "0.4u")
    sheet.mos("pmos", "MPor2", x + 150, y, "or_s2", "none", "or_s1", "vdd",
              "3u", "0.4u")
    sheet.mos("pmos", "MPor3", x + 300, y, "closeb0", "late", "or_s2", "vdd",
              "3u", "0.4u")
    sheet.mos("nmos", "MNor1", x, y + 100, "closeb0", "tap0", "vss", "vss",
              "1u", "0.45u")
    sheet.mos("nmos", "MNor2", x + 150, y + 100, "closeb0", "none", "vss", "vss",
              "1u", "0.45u")
    sheet.mos("nmos", "MNor3", x + 300, y + 100, "closeb0", "late", "vss", "vss",
              "1u", "0.45u")
    sheet.text("NOR of tap0, none and late gives closeb0\n"
               "directly. Three PMOS in series, so 3u wide.", x, y + 160)
    x += 150
    inverter(sheet, "c0", x + 350, y0, "closeb0", "close0")


# ------------------------------------------------------------------------------
# Trim network
# ------------------------------------------------------------------------------

def build_trim_resistors(sheet, y0):
    """One R-2R ladder a side, then the attenuator and R_O to each ground."""
    x = 100

    def unit(name, plus, minus, length=TRIM_UNIT_L):
        nonlocal x
        sheet.resistor(name, x, y0, plus, minus, TRIM_W, length)
        x += 60

    # ladders, legs of two units, series R of one
    for side in ("p", "n"):
        unit(f"R{side}term1", f"{side}term", f"{side}termm")
        unit(f"R{side}term2", f"{side}termm", f"{side}lad0")
        for bit in range(TRIM_BITS):
            unit(f"R{side}leg{bit}a", f"{side}leg{bit}", f"{side}legm{bit}")
            unit(f"R{side}leg{bit}b", f"{side}legm{bit}", f"{side}lad{bit}")
            if bit < TRIM_BITS - 1:
                unit(f"R{side}ser{bit}", f"{side}lad{bit}", f"{side}lad{bit + 1}")
        x += 100
    sheet.text("R-2R ladders, 200 kOhm unit of 0.5 um x 393.6 um. Each leg is\n"
               "switched between outp and outn, which the OTA holds at low\n"
               "impedance whatever the code.", 100, y0 + 50)

    # plad5 - R1 - ap - R_B - an - R1 - nlad5, R_A = R + R1
    unit("RAp", "plad5", "ap")
    unit("RB", "ap", "an", TRIM_RB_L)
    unit("RAn", "nlad5", "an")
    unit("ROp1", "ap", "apo")
    unit("ROp2", "apo", "ptrim")
    unit("ROn1", "an", "ano")
    unit("ROn2", "ano", "ntrim")
    sheet.text("Attenuator R_A = R + R1 = 400 kOhm, R_B = 57 kOhm, and\n"
               "R_O = 400 kOhm to each trim point.", x - 400, y0 + 50)


def trim_gate(sheet, name, x, y, a, b, gate, gate_b, scale=1):
    """Transmission gate between a and b, closed while gate is high."""
    nmos_w = f"{scale * float(TRIM_NMOS_W[:-1]):g}u"
    pmos_w = f"{scale * float(TRIM_PMOS_W[:-1]):g}u"
    sheet.mos("nmos", f"MN{name}", x, y, b, gate, a, "vss", nmos_w, "0.45u",
              scale * TRIM_FINGERS)
    sheet.mos("pmos", f"MP{name}", x + 150, y, b, gate_b, a, "vdd", pmos_w, "0.4u",
              scale * TRIM_FINGERS)


def build_trim_switches(sheet, y0):
    """Each leg to the output of its side or to the other one."""
    x = 100
    for side, high, low in (("p", "outp", "outn"), ("n", "outn", "outp")):
        for bit in range(TRIM_BITS):
            leg = f"{side}leg{bit}"
            trim_gate(sheet, f"{side}h{bit}", x, y0, high, leg, f"up{bit}", f"upb{bit}")
            trim_gate(sheet, f"{side}l{bit}", x + 400, y0, low, leg, f"upb{bit}", f"up{bit}")
            x += 800
        # the termination gets a closed gate of its own, so every leg sees the same Ron
        trim_gate(sheet, f"{side}t", x, y0, low, f"{side}term", "vdd", "vss")
        sheet.text("Always closed. Matches the leg\nswitches' Ron in the termination.",
                   x, y0 + 50)
        x += 400

        # trim point to the selected tap, beside the tap switch
        for tap in range(5):
            trim_gate(sheet, f"{side}s{tap}", x, y0, f"{side}trim", f"{side}tap{tap}",
                      f"close{tap}", f"closeb{tap}", scale=2)
            x += 400
        sheet.text("Tap selectors. The trim current enters the\n"
                   "string at the tap, not through the tap switch.", x - 2000, y0 + 50)


def build_trim_control(sheet, y0):
    """up is high while a leg sits on the high tap."""
    x = 100
    for bit in range(TRIM_BITS):
        if bit < TRIM_BITS - 1:
            inverter(sheet, f"t{bit}", x, y0, f"trim{bit}", f"upb{bit}")
            inverter(sheet, f"u{bit}", x + 200, y0, f"upb{bit}", f"up{bit}")
        else:
            # trim5 is the sign, so all pins low (vdd_core absent) gives D = 32
            inverter(sheet, f"t{bit}", x, y0, f"trim{bit}", f"up{bit}", note=
                     "Sign bit inverted.\nAll trim pins low gives\nthe centre code.")
            inverter(sheet, f"u{bit}", x + 200, y0, f"up{bit}", f"upb{bit}")
        x += 450


# ------------------------------------------------------------------------------
# Sheet
# ------------------------------------------------------------------------------

def render():
    sheet = Sheet()
    sheet.text("pga_rnet    Gain strings, tap switches and gain trim", 0, -700, 0.5)
    sheet.text("Generated by cells/pga_rnet.py. Edit the script, not this file.",
               0, -650, 0.3)

    for index, (kind, net) in enumerate(PORTS):
        sheet.pin(kind, net, 0, -580 + 30 * index)

    counter = build_string(sheet, "p", "inp", "outn", 0, 1)
    sheet.text("String P, inp to outn. 103 rppd units of 4 um x 5.9 um (400 Ohm),\n"
               "wide enough for 0.41 % ratio error at gain 16 (3 sigma).", 100, 50, 0.3)
    counter = build_string(sheet, "n", "inn", "outp", 200, counter)
    sheet.text("String N, inn to outp. Same unit as string P.", 100, 250, 0.3)

    build_switches(sheet, 450)
    build_control(sheet, 750)

    build_trim_resistors(sheet, 1400)
    build_trim_switches(sheet, 1650)
    build_trim_control(sheet, 1950)

    x = 100
    for index, (net, value) in enumerate(WIRE_LOADS):
        sheet.capacitor(f"C{index + 1}", x, 1100, net, value)
        x += 150
    sheet.text("Estimated wire loads. 30 fF on each virtual ground, 20 fF\n"
               "on each string end.", 100, 1160, 0.3)

    header = ["v {xschem version=3.4.8RC file_version=1.2}",
              "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.lines) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".sch")
    target.write_text(render())


if __name__ == "__main__":
    main()
