# ==================================================================================================
# sizing.py: sizing of the leapfrog: Ro, R_IF, C, geometry
# ==================================================================================================
"""Sizing of the godualiffilter leapfrog (architecture section 1).

A doubly terminated third-order Butterworth ladder (g1 = 1, g2 = 2, g3 = 1), simulated by leapfrog with
CFOA lossy and lossless integrators, is shifted by s -> s - j w_IF with grounded resistors R_IF,k
("Low-Voltage Complex Filters Using Current Feedback Operational Amplifiers", section 2, equations (1)
to (4); "General synthesis of complex analogue filters", section 2).

    w_c = 1 / (Ro C1)     C1 = C3 = g1 / (Ro w_c),  C2 = g2 / (Ro w_c)
    R_IF,k = 1 / (w_IF C_k)
    R_in = Ro / 2 (input weight 2G: 0 dB passband gain)

Each C_k is a node total: the MIM drawn is C_k less the node's estimated parasitic load (switch, Y gates,
Z outputs, wire), which PARASITIC_F lists.

Run as a script, it prints the sizes, the rppd and cap_cmim geometry and the peak X current of every CFOA
for a 100 mV peak tone, from which the CFOA scale k of each instance follows.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

RO = 15e3                      # ohm, impedance level of the original (Table 1)
F_PROTO = 0.95e6               # Hz, prototype -3 dB frequency: band 1.90 MHz wide
F_IF = 1.92e6                  # Hz, centre: centres the kit's R*C spread in 1.5 to 2.5 MHz
G_LADDER = (1.0, 2.0, 1.0)     # doubly terminated third-order Butterworth

# rppd at tt, 27 C: R = RSH_EFF l / (w + 6 nm) + 2 RZ / w. RSH_EFF is the kit's 260 ohm/sq as the r3_cmc model
# gives it (fitted to ngspice: 14.822 kOhm for w 1 um, l 57.42 um; 2.639 kOhm for l 10 um); RZ = rzspec = 35 ohm.um
# per head. TC1 +170 ppm/K.
RPPD_RSH = 258.5
RPPD_DW = 6e-9
RPPD_RZ = 35e-6
RPPD_W = 2.0e-6                # 2 um: four times the kit minimum's area per ohm, so the 1.5 % sheet spread
                               # averages to about 0.15 % for 15 kOhm (the image-rejection row holds over mismatch)
# cap_cmim: 1.5 fF/um2 area, 40 aF/um sidewall (capacitors_mod.lib cmim_core)
CMIM_CA = 1.5e-3               # F/m2
CMIM_CP = 40e-12               # F/m
CMIM_MAX_SIDE = 75e-6          # kit range 7 to 75 um

# Section 1 as drawn (ip/cint1.sp): its cells are drawn large for matching (a = 2, Z- mirrors bn = 4,
# bp = 2), and their extra lag at 2 MHz is taken back by simulation, not by this model's equations: the
# loss shorter (the cross terms' lag adds G_IF sin(phi) of negative conductance at N1), R_X 2 % shorter
# (the in-band gain, and so the input noise, that the loss cost), R_IF1 3 % longer (section 1's centre).
# Body lengths in metres, and the fraction each may stand from this model's value (tests/test_sizing.py).
SECTION1_DRAWN = {"r_x": 56.80e-6, "r_if": 62.00e-6, "loss": 95.00e-6}
SECTION1_RESET = {"r_x": (-0.03, 0.0), "r_if": (0.0, 0.04), "loss": (-0.20, 0.0)}

# Estimated parasitic load of each integrating node, farads. Each N_k carries: one precharge switch
# (transmission gate drain, about 10 fF), the Y gates of the CFOAs that read it (about 30 fF each with
# gate-bulk not bootstrapped), the Z outputs that drive it (cascode drains, about 15 fF each) and wire
# (about 20 fF). The count of Y readers and Z writers per node follows architecture section 2.
C_SWITCH = 10e-15
C_YGATE = 30e-15
C_ZOUT = 15e-15
# Wire on each node: N1 from the drawn section's extraction (layout/cint1.py, `signoff extract`: 124 and
# 131 fF on nI and nQ, and 20 fF to section 2: filter.sp's Cw_n1), N2 and N3 estimated (the schematics' Cw_n loads).
C_WIRE = (150e-15, 30e-15, 20e-15)
# node: (Y inputs that read it, Z outputs that drive it), taking the larger of the two paths:
NODE_LOAD = {
    1: (2, 2),   # N1: Y of M2 and of the opposite path's K1; Z of M1 and (Q path) K1Q
    2: (3, 2),   # N2: Y of M3, F2 and the opposite K2; Z of M2 and (Q path) K2Q
    3: (3, 2),   # N3: Y of F3, the opposite K3 and M3's W buffer; Z of M3 and (Q path) K3Q
}
MIM_UNITS = (2, 4, 2)          # cap_cmim units per node: side under the kit's 75 um, I and Q interleavable
# Trim for the CCIIs as built: C_TRIM scales the node totals (w_c and w_IF up), RIF_TRIM the shift resistors
# (w_IF back down). The mains lead by 0 to 2.8 degrees at 2 MHz (the X node's capacitance, Miller capacitors
# included, is charged by the X stage and copied to Z) and the couplers lag by 0 to 2.6 (bench cint, five
# corners), so no node has a lead resistor. Untrimmed (C_TRIM 0.874 and RIF_TRIM 1.047 of the earlier CFOA),
# bench ac gave 2.11 MHz wide at 2.07 MHz at tt and 1.70 to 2.57 MHz over the corners; these factors place
# the corners' centres about the middle of 1.5 to 2.5 MHz and the tt width near 1.95 MHz.
C_TRIM = 0.946
RIF_TRIM = 1.05


def parasitic_f(node: int) -> float:
    """Estimated parasitic capacitance on integrating node N_node, farads."""
    ny, nz = NODE_LOAD[node]
    return C_SWITCH + ny * C_YGATE + nz * C_ZOUT + C_WIRE[node - 1]


@dataclass
class Sizing:
    ro: float = RO
    f_proto: float = F_PROTO
    f_if: float = F_IF
    c: tuple = field(default=())
    r_if: tuple = field(default=())
    r_in: float = 0.0

    @property
    def w_c(self) -> float:
        return 2 * math.pi * self.f_proto

    @property
    def w_if(self) -> float:
        return 2 * math.pi * self.f_if


def size(ro: float = RO, f_proto: float = F_PROTO, f_if: float = F_IF, g=G_LADDER) -> Sizing:
    """Ro, C_k, R_IF,k and R_in for the given impedance level, prototype edge and IF."""
    if ro <= 0 or f_proto <= 0 or f_if <= 0:
        raise ValueError("Ro, prototype frequency and IF must be positive")
    w_c = 2 * math.pi * f_proto
    w_if = 2 * math.pi * f_if
    c = tuple(gk / (ro * w_c) for gk in g)
    r_if = tuple(1.0 / (w_if * ck) for ck in c)
    return Sizing(ro=ro, f_proto=f_proto, f_if=f_if, c=c, r_if=r_if, r_in=ro / 2)


def r_if_for(c_k: float, f_if: float) -> float:
    """R_IF = 1 / (w_IF C): the shift resistor for capacitor c_k."""
    if c_k <= 0 or f_if <= 0:
        raise ValueError("capacitance and IF must be positive")
    return 1.0 / (2 * math.pi * f_if * c_k)


def rppd_length(r: float, w: float = RPPD_W, rsh: float = RPPD_RSH) -> float:
    """Body length of an rppd of resistance r: r = rsh L / w + 2 * rz / w (both heads)."""
    body = r - 2 * RPPD_RZ / w
    if body <= 0:
        raise ValueError(f"{r} ohm is shorter than the heads of a {w * 1e6} um rppd")
    return body * (w + RPPD_DW) / rsh


def rppd_ohm(l: float, w: float = RPPD_W, rsh: float = RPPD_RSH) -> float:
    """Resistance of an rppd of body length l and width w at tt, 27 C."""
    return rsh * l / (w + RPPD_DW) + 2 * RPPD_RZ / w


def cmim_side(c: float) -> float:
    """Side of a square cap_cmim of capacitance c (area and sidewall terms), metres."""
    # CA s^2 + 4 CP s - c = 0
    a, b = CMIM_CA, 4 * CMIM_CP
    return (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)


def mim_values(s: Sizing, c_trim: float = C_TRIM) -> tuple:
    """The MIM to draw on each node: the trimmed node total less its estimated parasitic load."""
    return tuple(ck * c_trim - parasitic_f(k + 1) for k, ck in enumerate(s.c))


def drawn_r_if(s: Sizing, rif_trim: float = RIF_TRIM) -> tuple:
    """The shift resistors to draw: R_IF,k with the trim."""
    return tuple(r * rif_trim for r in s.r_if)


def mim_units(s: "Sizing", c_trim: float = C_TRIM) -> tuple:
    """(units, square side in metres, capacitance of one unit) for each node's MIM."""
    out = []
    for k, c in enumerate(mim_values(s, c_trim)):
        n = MIM_UNITS[k]
        side = cmim_side(c / n)
        if side > CMIM_MAX_SIDE or side < 7e-6:
            raise ValueError(f"N{k + 1}: unit side {side * 1e6:.1f} um is outside the kit's 7 to 75 um")
        out.append((n, side, c / n))
    return tuple(out)


def node_voltages(s: Sizing, f: float) -> tuple:
    """Complex phasors V1, V2, V3 per volt of complex input at frequency f (f < 0 is the image).

    Solves (j w - j w_IF) C_k V_k = currents of the leapfrog with G = 1/Ro:
        C1: 2G Vin - G V1 - G V2;  C2: G V1 - G V3;  C3: G V2 - G V3
    """
    g = 1.0 / s.ro
    sk = 1j * 2 * math.pi * f - 1j * s.w_if
    c1, c2, c3 = s.c
    # matrix form A V = b
    a = [[sk * c1 + g, g, 0], [-g, sk * c2, g], [0, -g, sk * c3 + g]]
    b = [2 * g, 0, 0]
    return _solve3(a, b)


def _solve3(a, b):
    """Cramer's rule for a 3x3 complex system."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    d = det(a)
    if abs(d) == 0:
        raise ZeroDivisionError("singular leapfrog matrix")
    out = []
    for col in range(3):
        m = [row[:] for row in a]
        for r in range(3):
            m[r][col] = b[r]
        out.append(det(m) / d)
    return tuple(out)


def x_currents(s: Sizing, f: float, vin: float = 0.1) -> dict:
    """Peak X-stage current of every CFOA, amperes, for a wanted tone of vin peak per path at f.

    The Q voltage phasor of a complex phasor V is -j V. F2 and F3 enter the mains' X nodes, so the mains of N1
    and N2 carry their own term less the feedback term; the couplers inject at the node and load no X stage.
    """
    g = 1.0 / s.ro
    gif = [1.0 / r for r in s.r_if]
    v1, v2, v3 = (vin * v for v in node_voltages(s, f))
    q = lambda v: -1j * v          # Q-path phasor of a complex node voltage
    cur = {
        "M1": 2 * g * vin - g * v2,
        "M2": g * v1 - g * v3,
        "M3": g * v2,
        "F2": g * v2,
        "F3": g * v3,
        "K1": gif[0] * v1,
        "K2": gif[1] * v2,
        "K3": gif[2] * v3,
        # currents of the X resistors alone (the X-Y buffer's output current excluding injections)
    }
    return {k: abs(v) for k, v in cur.items()}


def peak_x_currents(s: Sizing, f_lo: float = 0.5e6, f_hi: float = 4.0e6, n: int = 351,
                    vin: float = 0.1) -> dict:
    """Largest X current of each CFOA over f_lo..f_hi for the wanted tone and for the image."""
    peak: dict = {}
    for i in range(n):
        f = f_lo + (f_hi - f_lo) * i / (n - 1)
        for sign in (1, -1):
            for k, v in x_currents(s, sign * f, vin).items():
                peak[k] = max(peak.get(k, 0.0), v)
    return peak


def main() -> None:
    s = size()
    print(f"Ro = {s.ro / 1e3:.2f} kOhm, R_in = {s.r_in / 1e3:.2f} kOhm, "
          f"prototype {s.f_proto / 1e6:.3f} MHz, IF {s.f_if / 1e6:.3f} MHz")
    mims = mim_values(s)
    print(f"trim: node totals x{C_TRIM}, R_IF x{RIF_TRIM}")
    rif = drawn_r_if(s)
    for k, (n, side, cu) in enumerate(mim_units(s)):
        lr = rppd_length(rif[k])
        print(f"N{k + 1}: C = {s.c[k] * 1e12:.3f} pF ideal, {s.c[k] * C_TRIM * 1e12:.3f} pF trimmed (parasitic "
              f"{parasitic_f(k + 1) * 1e15:.0f} fF, MIM {mims[k] * 1e12:.3f} pF = {n} x {cu * 1e12:.4f} pF, "
              f"side {side * 1e6:.2f} um); R_IF = {s.r_if[k] / 1e3:.3f} kOhm ideal, {rif[k] / 1e3:.3f} drawn "
              f"(rppd w {RPPD_W * 1e6:.1f} um, l {lr * 1e6:.2f} um)")
    print(f"Ro rppd: l {rppd_length(s.ro) * 1e6:.2f} um; R_in rppd: l {rppd_length(s.r_in) * 1e6:.2f} um")
    for k, v in sorted(peak_x_currents(s).items()):
        print(f"peak X current {k}: {v * 1e6:.1f} uA")


if __name__ == "__main__":
    main()
