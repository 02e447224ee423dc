"""The macro's model: transimpedance, band-pass, noise and linearity from block runs at one corner.

The passband (design basis, "CMOS Transimpedance Amplifier for Biosensor Signal Acquisition",
section 3.2, eq. 4.1):

    Req = M1 * M2 * Ra / k,   M1 = MRb1/Rb1,  M2 = MRb2/Rb2,  k = R/(R + 3R)
    Ra(tz) = Ra0 + sum over the four trim segments s_i of  s_i            (bit i off)
                                                      or   s_i || Ron_i   (bit i on)

with the finite gains of the transconductor's two stages (A3 holds n3, A4 holds n4):

    G_t = 1 / (Ra M2 M1) / [(1 + (1 + Rb2/Ra)/A3) (1 + (1 + Rb1/MRb2)/A4)]

The band-pass (section 3.3): A2 with C2 and R2 follows the attenuated output, vx = k vout H2 with

    H2 = 1 / (beta + 1/A2),   beta = s/(s + w_L),   w_L = g2/C2,   g2 = I_ctl/V_R

where I_ctl is the DAC's current at the fc code and V_R the pseudo-resistor's volts per unit of
conductance. The TIA (A1, Cf) with the Randles source's admittance Y_s at iin closes it:

    Tz = -1 / (G_t k H2 + s Cf (1 + 1/A1) + (Y_s + 1/MRb1) / A1)

so Tz -> -Req in the passband, the lower edge sits at w_L, and the upper edge follows from A1's
gain-bandwidth, Cf and C_dl (section 4.3). A1 to A4 enter as their measured complex gains.

The noise, referred to the input as a current density (one line for each source):

    i_n^2 = 4kT Re(Y_s)                                   the Randles cell's own
          + 4kT/MRb1 + 4kT Rb1/MRb1^2                     the output stage of the transconductor
          + 4kT/(MRb2 M1^2) + 4kT Rb2/(MRb2 M1)^2
          + 4kT/(Ra M1^2 M2^2) + 4kT (R || 3R) |G_t H2|^2  Ra and the attenuator
          + e_n1^2 |Y_f + Y_s + 1/MRb1|^2                  A1, Y_f = G_t k H2 + s Cf
          + e_n3^2 ((1 + Rb2/Ra)/(MRb2 M1))^2 + e_n4^2 ((1 + Rb1/MRb2)/MRb1)^2

The linearity: the static loop with each rppd segment at its own common mode (the divider's
measured voltage coefficient) and A1's and A2's static transfer curves, solved for vout at each
input current; the error is the largest distance from the best straight line over the output's
peak-to-peak swing.

Left out: the buffer's gain, which only scales the Cf term inside A1's loop; the wiring
capacitance at iin (40 fF beside the pad's 2 pF and C_dl's 1 nF); the switches' off leakage; and
in the noise, A2's own (it reaches iin through the transconductor, 400 Ra) and R2's (near f_L only).
"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

K_BOLTZMANN = 1.380649e-23
TZ_DEFAULT = 8
FC_DEFAULT = 17
TRIM_BITS = 4
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(ValueError):
    """A block result that the model can't use."""


def spice_number(text):
    """A SPICE number with its scale suffix: 10meg, 1n, 2.5k, 1e-9."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


@dataclass
class Divider:
    """The drawn core's resistors (Ohm), each measured at the common modes cm (V from vref)."""
    cm: np.ndarray
    ra0: np.ndarray
    segments: np.ndarray      # trim segments s, 2s, 4s, 8s: shape (4, len(cm))
    ron: np.ndarray           # trim switches on, bits 0..3: shape (4, len(cm))
    rb2: np.ndarray
    mrb2: np.ndarray
    rb1: np.ndarray
    mrb1: np.ndarray
    r3: np.ndarray            # the attenuator's 3R
    r1: np.ndarray            # the attenuator's R

    def at(self, name, v=0.0):
        """One resistor at a common mode v (V from vref), by the measured voltage coefficient."""
        values = getattr(self, name)
        return float(np.interp(v, self.cm, values))

    def ra(self, tz, v=0.0):
        """Ra at tz code tz: the fixed part and each trim segment, shorted by its switch when on."""
        if not 0 <= tz < 2 ** TRIM_BITS:
            raise ModelError(f"tz code {tz} is out of range")
        total = self.at("ra0", v)
        for bit in range(TRIM_BITS):
            s = float(np.interp(v, self.cm, self.segments[bit]))
            if tz >> bit & 1:
                r = float(np.interp(v, self.cm, self.ron[bit]))
                s = s * r / (s + r)
            total += s
        return total

    def m1(self):
        return self.at("mrb1") / self.at("rb1")

    def m2(self):
        return self.at("mrb2") / self.at("rb2")

    def k(self):
        return self.at("r1") / (self.at("r1") + self.at("r3"))


@dataclass
class Table:
    """A complex quantity against frequency, interpolated on log f."""
    f: np.ndarray
    value: np.ndarray

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        if np.any(f < self.f[0] * 0.999) or np.any(f > self.f[-1] * 1.001):
            raise ModelError(f"{f.min():g}-{f.max():g} Hz is outside the block run's {self.f[0]:g}-{self.f[-1]:g} Hz")
        x = np.log(f)
        xs = np.log(self.f)
        return np.interp(x, xs, self.value.real) + 1j * np.interp(x, xs, self.value.imag)


@dataclass
class Amplifier:
    """An open-loop gain A(f) (A > 0 at DC: the inverting input's gain, sign reversed)."""
    gain: Table

    def inverse(self, f):
        """1/A, interpolated as such: it is smooth (1/A0 + j f/GBW for one pole)."""
        return Table(self.gain.f, 1.0 / self.gain.value)(f)

    def gbw(self, f):
        """|A| f at f: the gain-bandwidth product where the gain falls at 20 dB a decade."""
        return float(abs(self.gain(f)) * f)


@dataclass
class Randles:
    """The electrode: Rs in series with Rct || Cdl, plus the pad's capacitance at iin."""
    rs: float
    rct: float
    cdl: float
    cpad: float

    def admittance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 1.0 / (self.rs + 1.0 / (1.0 / self.rct + s * self.cdl)) + s * self.cpad

    @classmethod
    def from_deck(cls, path):
        """The values of the benches' own Randles source (benches/include/randles.sp)."""
        found = {}
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if len(words) >= 4 and words[0].lower() in ("rsol", "rct", "cdl", "cpad"):
                found[words[0].lower()] = spice_number(words[3])
        missing = {"rsol", "rct", "cdl", "cpad"} - found.keys()
        if missing:
            raise ModelError(f"{path} has no {', '.join(sorted(missing))}")
        return cls(found["rsol"], found["rct"], found["cdl"], found["cpad"])


@dataclass
class Integrator:
    """R2 and C2 with the DAC: I_ctl and g2 at the measured fc codes."""
    codes: tuple
    ictl: np.ndarray
    g2: np.ndarray
    c2: float

    def v_r(self):
        """The pseudo-resistor's volts per unit conductance, I_ctl/g2, at each measured code."""
        return self.ictl / self.g2

    def unit_current(self):
        """I_u: the DAC's law I_ctl = I_u (1 + code), fitted through the measured codes."""
        n = 1.0 + np.asarray(self.codes, dtype=float)
        return float(np.sum(self.ictl * n) / np.sum(n * n))

    def g2_at(self, code):
        """g2 = I_ctl/V_R at a code: I_ctl by the DAC's law, V_R interpolated between the measured codes."""
        if not 0 <= code <= 255:
            raise ModelError(f"fc code {code} is out of range")
        v_r = float(np.interp(np.log1p(code), np.log1p(np.asarray(self.codes, dtype=float)), self.v_r()))
        return self.unit_current() * (1 + code) / v_r

    def f_l(self, code):
        """The integrator's corner g2/(2 pi C2), Hz."""
        return self.g2_at(code) / (2 * np.pi * self.c2)


@dataclass
class Static:
    """Static transfer curves: input error (V) against output (V from vref), A1 and A2."""
    a1_out: np.ndarray
    a1_err: np.ndarray
    a2_out: np.ndarray
    a2_err: np.ndarray

    def x1(self, v):
        """A1's input error at output v, less its error at vref (the offset stays out)."""
        return float(np.interp(v, self.a1_out, self.a1_err) - np.interp(0.0, self.a1_out, self.a1_err))

    def x2(self, v):
        return float(np.interp(v, self.a2_out, self.a2_err) - np.interp(0.0, self.a2_out, self.a2_err))

    def limits(self):
        """The output range where both amplifiers still follow: (low, high) V from vref, taken
        where the error has moved 1 mV from its value at vref."""
        low, high = -np.inf, np.inf
        for out, err in ((self.a1_out, self.a1_err), (self.a2_out, self.a2_err)):
            moved = np.abs(err - np.interp(0.0, out, err)) > 1e-3
            if np.any(moved & (out > 0)):
                high = min(high, float(out[moved & (out > 0)].min()))
            if np.any(moved & (out < 0)):
                low = max(low, float(out[moved & (out < 0)].max()))
        return low, high


@dataclass
class Model:
    divider: Divider
    a1: Amplifier
    a2: Amplifier
    a3: Amplifier
    a4: Amplifier
    cf: float
    integrator: Integrator
    randles: Randles
    temp: float
    en1: Table = None
    en3: Table = None
    en4: Table = None
    static: Static = None

    # ---- the passband
    def req(self, tz=TZ_DEFAULT):
        """Req = M1 M2 Ra / k, ideal amplifiers (eq. 4.1)."""
        d = self.divider
        return d.m1() * d.m2() * d.ra(tz) / d.k()

    def g_t(self, f, tz=TZ_DEFAULT):
        """The transconductor's output current per volt at vx, with A3's and A4's finite gains."""
        d = self.divider
        ra = d.ra(tz)
        stage3 = 1 + (1 + d.at("rb2") / ra) * self.a3.inverse(f)
        stage4 = 1 + (1 + d.at("rb1") / d.at("mrb2")) * self.a4.inverse(f)
        return 1.0 / (ra * d.m2() * d.m1()) / (stage3 * stage4)

    def h2(self, f, fc=FC_DEFAULT):
        """vx/va of the integrator: 1 + w_L/s, with A2's finite gain."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        w_l = self.integrator.g2_at(fc) / self.integrator.c2
        beta = s / (s + w_l)
        return 1.0 / (beta + self.a2.inverse(f))

    def feedback(self, f, tz=TZ_DEFAULT, fc=FC_DEFAULT):
        """Y_f = G_t k H2 + s Cf: the admittance that the output sees back into iin."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.g_t(f, tz) * self.divider.k() * self.h2(f, fc) + s * self.cf

    def tz(self, f, tz=TZ_DEFAULT, fc=FC_DEFAULT):
        """The transimpedance vout/I_in (complex, Ohm; negative in the passband)."""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        inv_a1 = self.a1.inverse(f)
        load = self.randles.admittance(f) + 1.0 / self.divider.at("mrb1")
        return -1.0 / (self.g_t(f, tz) * self.divider.k() * self.h2(f, fc) + s * self.cf * (1 + inv_a1) + load * inv_a1)

    # ---- the band edges, as the cutoff and ac benches define them
    def edges(self, fc=FC_DEFAULT, tz=TZ_DEFAULT, points=40):
        """(f_low, f_high): where |Tz| crosses 0.7071 of its peak below and above the peak, Hz."""
        lo, hi = self.a1.gain.f[0], min(self.a1.gain.f[-1], 1e5)
        f = np.logspace(np.log10(lo), np.log10(hi), int(points * np.log10(hi / lo)) + 1)
        mag = np.abs(self.tz(f, tz, fc))
        peak = int(np.argmax(mag))
        level = 0.70710678 * mag[peak]
        return crossing(f[:peak + 1], mag[:peak + 1], level), crossing(f[peak:], mag[peak:], level)

    # ---- the noise
    def noise_density(self, f, tz=TZ_DEFAULT, fc=FC_DEFAULT):
        """Input-referred noise current density (A/sqrt(Hz)) and its parts, at each f."""
        if self.en1 is None or self.en3 is None or self.en4 is None:
            raise ModelError("the model has no amplifier noise densities")
        f = np.asarray(f, dtype=float)
        d = self.divider
        four_kt = 4 * K_BOLTZMANN * (self.temp + 273.15)
        ra, rb2, mrb2, rb1, mrb1 = d.ra(tz), d.at("rb2"), d.at("mrb2"), d.at("rb1"), d.at("mrb1")
        m1, m2 = d.m1(), d.m2()
        r_att = d.at("r1") * d.at("r3") / (d.at("r1") + d.at("r3"))
        y_s = self.randles.admittance(f)
        y_f = self.feedback(f, tz, fc)
        parts = {
            "randles": four_kt * y_s.real,
            "mrb1_rb1": four_kt / mrb1 + four_kt * rb1 / mrb1 ** 2 + 0 * f,
            "mrb2_rb2": four_kt / (mrb2 * m1 ** 2) + four_kt * rb2 / (mrb2 * m1) ** 2 + 0 * f,
            "ra_attenuator": four_kt / (ra * m1 ** 2 * m2 ** 2) + four_kt * r_att * np.abs(self.g_t(f, tz) * self.h2(f, fc)) ** 2,
            "a1": np.abs(self.en1(f)) ** 2 * np.abs(y_f + y_s + 1.0 / mrb1) ** 2,
            "a3_a4": (np.abs(self.en3(f)) * (1 + rb2 / ra) / (mrb2 * m1)) ** 2
                     + (np.abs(self.en4(f)) * (1 + rb1 / mrb2) / mrb1) ** 2,
        }
        total = sum(parts.values())
        return np.sqrt(total), {name: np.sqrt(value) for name, value in parts.items()}

    def noise_rms(self, f_lo=1.0, f_hi=1e3, tz=TZ_DEFAULT, fc=0, points=400):
        """Input-referred noise current (A rms) from f_lo to f_hi, as the noise bench integrates it."""
        f = np.logspace(np.log10(f_lo), np.log10(f_hi), points)
        density, _ = self.noise_density(f, tz, fc)
        return float(np.sqrt(np.trapezoid(density ** 2, f)))

    # ---- the linearity
    def vout_static(self, current, tz=TZ_DEFAULT):
        """vout - vref (V) for a slow input current (A) in the passband, each resistor at its own
        common mode and A1, A2 on their static curves; solved by bisection over the output range."""
        if self.static is None:
            raise ModelError("the model has no static transfer curves")
        d = self.divider
        low, high = self.static.a1_out.min(), self.static.a1_out.max()

        def residual(y):
            # attenuator: 3R from vout to va, R from va to vref, each at its mid-point
            va = y
            for _ in range(3):
                r3, r1 = d.at("r3", (y + va) / 2), d.at("r1", va / 2)
                va = y * r1 / (r1 + r3)
            vx = va - self.static.x2(va)
            # transconductor, each segment at its mid-point; n3 and n4 held at vref
            ra = d.ra(tz, vx / 2)
            i_a = vx / ra
            v3 = -i_a * d.at("rb2", -i_a * d.at("rb2") / 2)
            i_b = v3 / d.at("mrb2", v3 / 2)
            v4 = -i_b * d.at("rb1", -i_b * d.at("rb1") / 2)
            x1 = self.static.x1(y)
            i_f = (v4 - x1) / d.at("mrb1", (v4 + x1) / 2)
            # what reaches iin against the input; A1's error moves iin by x1 through the source's DC path
            return current + i_f - x1 / (self.randles.rs + self.randles.rct)

        a, b = low, high
        fa, fb = residual(a), residual(b)
        if fa * fb > 0:
            raise ModelError(f"no static output for {current:g} A inside {low:g}..{high:g} V")
        for _ in range(80):
            m = 0.5 * (a + b)
            fm = residual(m)
            if fa * fm <= 0:
                b, fb = m, fm
            else:
                a, fa = m, fm
        return 0.5 * (a + b)

    def linearity_pct(self, amplitude_pp=0.8e-9, tz=TZ_DEFAULT, points=41):
        """Largest distance of the static transfer from its best straight line, in % of the
        output's peak-to-peak swing, for inputs over +/- amplitude_pp/2."""
        currents = np.linspace(-amplitude_pp / 2, amplitude_pp / 2, points)
        out = np.array([self.vout_static(i, tz) for i in currents])
        return relative_line_error(currents, out)


def crossing(f, mag, level):
    """The frequency (log-interpolated) where mag first crosses level along f; nan if it doesn't."""
    above = mag >= level
    for n in range(len(f) - 1):
        if above[n] != above[n + 1]:
            t = (np.log(mag[n]) - np.log(level)) / (np.log(mag[n]) - np.log(mag[n + 1]))
            return float(np.exp(np.log(f[n]) + t * (np.log(f[n + 1]) - np.log(f[n]))))
    return float("nan")


def relative_line_error(x, y):
    """100 max|y - (a x + b)| / (max y - min y), a and b the least-squares line."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 3 or not np.all(np.isfinite(y)):
        raise ModelError("a line error needs three or more finite points")
    swing = y.max() - y.min()
    if swing <= 0:
        raise ModelError("the output does not move")
    a, b = np.polyfit(x, y, 1)
    return float(100 * np.max(np.abs(y - (a * x + b))) / swing)


# ---- reading the block runs

def read_named(path, names):
    """Columns of a wrdata table with its names in the first row (set wr_vecnames, wr_singlescale).
    A complex vector has two columns under one name (real, imaginary): it is returned complex."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ModelError(f"{path} holds no data")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ModelError(f"{path} holds something that is not a number: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: rows do not match the {len(header)} named columns")
    columns = {}
    n = 1
    while n < len(header):
        name = header[n]
        if n + 1 < len(header) and header[n + 1] == name:
            columns[name] = data[:, n] + 1j * data[:, n + 1]
            n += 2
        else:
            columns[name] = data[:, n]
            n += 1
    missing = [name for name in names if name.lower() not in {key.lower() for key in columns}]
    if missing:
        raise ModelError(f"{path} has no column {', '.join(missing)}")
    lookup = {key.lower(): value for key, value in columns.items()}
    return data[:, 0], {name: lookup[name.lower()] for name in names}


DIVIDER_READS = {  # 0 V source: (resistor, index for the trim arrays)
    "i(va1)": ("ra0", None), "i(va2)": ("segments", 3), "i(vb1)": ("segments", 2),
    "i(vb2)": ("segments", 1), "i(vc1)": ("segments", 0), "i(vc2)": ("rb2", None),
    "i(vd1)": ("mrb2", None), "i(vd2)": ("rb1", None), "i(ve1)": ("mrb1", None),
    "i(vf1)": ("r3", None), "i(vf2)": ("r1", None),
    "i(vs0)": ("ron", 0), "i(vs1)": ("ron", 1), "i(vs2)": ("ron", 2), "i(vs3)": ("ron", 3),
}
DRIVE = 10e-3


def read_divider(path):
    cm, columns = read_named(path, list(DIVIDER_READS))
    values = {"segments": np.zeros((4, len(cm))), "ron": np.zeros((4, len(cm)))}
    for name, (field, index) in DIVIDER_READS.items():
        current = np.real(columns[name])
        if np.any(current <= 0):
            raise ModelError(f"{path}: {name} is not a positive current, so its resistor can't be read")
        r = DRIVE / current
        if index is None:
            values[field] = r
        else:
            values[field][index] = r
    # the drive sits 10 mV above cm, so each segment's mid-point is 5 mV above it
    return Divider(cm=cm + DRIVE / 2, **values)


def read_amplifiers(path):
    f, columns = read_named(path, ["a1", "a2", "a3", "a4", "ycf"])
    for name in ("a1", "a2", "a3", "a4"):
        if not np.iscomplexobj(columns[name]):
            raise ModelError(f"{path}: {name} is not complex")
    # Cf from the admittance at cf in the decade where it is a capacitor (100 Hz - 1 kHz)
    band = (f >= 100) & (f <= 1e3)
    if not np.any(band):
        raise ModelError(f"{path} has no point between 100 Hz and 1 kHz")
    cf = float(np.median(columns["ycf"][band].imag / (2 * np.pi * f[band])))
    if not cf > 0:
        raise ModelError(f"{path}: Cf reads {cf:g} F")
    return {name: Amplifier(Table(f, columns[name])) for name in ("a1", "a2", "a3", "a4")}, cf


def read_noise(path, name):
    f, columns = read_named(path, [name])
    density = np.abs(columns[name])
    if np.any(density <= 0):
        raise ModelError(f"{path}: a noise density of zero")
    return Table(f, density.astype(complex))


def read_static(path):
    _, c = read_named(path, ["a1_out", "a1_err", "a2_out", "a2_err"])
    for name in ("a1_out", "a2_out"):
        if not np.all(np.diff(c[name]) > 0):
            raise ModelError(f"{path}: {name} does not rise along the sweep")
    return Static(c["a1_out"], c["a1_err"], c["a2_out"], c["a2_err"])


INTEGRATOR_LINE = re.compile(r"(?m)^code (\d+) (ictl|g2) (\S+)(?: c2 (\S+))?\s*$")


def read_integrator(output):
    """The integrator deck's echo lines: 'code N ictl I' and 'code N g2 G c2 C'."""
    found = {}
    c2 = []
    for code, kind, value, cap in INTEGRATOR_LINE.findall(output):
        try:
            found[(int(code), kind)] = float(value)
            if cap:
                c2.append(float(cap))
        except ValueError:
            raise ModelError(f"the integrator run printed {value!r} for code {code}") from None
    codes = tuple(sorted({code for code, _ in found}))
    if len(codes) < 2 or any((code, kind) not in found for code in codes for kind in ("ictl", "g2")):
        raise ModelError("the integrator run did not print I_ctl and g2 at two or more codes")
    ictl = np.array([found[(code, "ictl")] for code in codes])
    g2 = np.array([found[(code, "g2")] for code in codes])
    if np.any(ictl <= 0) or np.any(g2 <= 0) or not c2 or min(c2) <= 0:
        raise ModelError("the integrator run gave a current, conductance or capacitance that is not positive")
    return Integrator(codes, ictl, g2, float(np.median(c2)))
