from dataclasses import dataclass
from pathlib import Path

import numpy as np

Z0 = 50.0


class FitError(Exception):
    pass


# SIMULATION OUTPUT
def read_table(path, columns, rows=None):
    path = Path(path)
    if not path.exists():
        raise FitError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise FitError(f"{path}: no data rows")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise FitError(f"{path}, line {number}: {len(fields)} columns, expected {columns}")
        try:
            table.append([float(value) for value in fields])
        except ValueError:
            raise FitError(f"{path}, line {number}: garbled row {line.strip()[:60]!r}") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: values that are not finite")
    if rows is not None and len(table) != rows:
        raise FitError(f"{path}: {len(table)} rows, expected {rows}")
    return table


def read_complex(path, vectors, rows=None):
    table = read_table(path, 1 + 2 * vectors, rows)
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]


# TONES
def emf(power_dbm):
    return 2.0 * np.sqrt(2.0 * Z0 * 1e-3 * 10.0 ** (np.asarray(power_dbm, dtype=float) / 10.0))


def power_dbm(amplitude):
    return 10.0 * np.log10(np.abs(amplitude) ** 2 / (2.0 * Z0) / 1e-3)


def tone(time, wave, frequency, start, stop):
    """Complex peak amplitude of one frequency over a window of whole periods."""
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise FitError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    periods = (stop - start) * frequency
    if inside.sum() < 16 * periods:
        raise FitError(f"{inside.sum()} samples over {periods:.1f} periods")
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return 2.0 / (stop - start) * np.trapezoid(values * np.exp(-2j * np.pi * frequency * span), span)


@dataclass
class Staircase:
    """A tone stepped through a list of available powers, one level after another."""

    frequency: float
    powers_dbm: list
    periods: int = 12      # per level
    measured: int = 4      # last periods of each level
    ramp: int = 1          # periods from one level to the next
    points: int = 64       # time steps per period

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def stop(self):
        return len(self.powers_dbm) * self.periods * self.period

    @property
    def step(self):
        return self.period / self.points

    def envelope(self):
        times, amplitudes = [0.0], [0.0]
        for level, amplitude in enumerate(emf(self.powers_dbm)):
            start = level * self.periods * self.period
            times += [start + self.ramp * self.period, start + self.periods * self.period]
            amplitudes += [amplitude, amplitude]
        return np.array(times), np.array(amplitudes)

    def pwl(self):
        return ", ".join(f"{time:.6e}, {value:.6e}" for time, value in zip(*self.envelope()))

    def windows(self):
        for level in range(len(self.powers_dbm)):
            end = (level + 1) * self.periods * self.period
            yield end - self.measured * self.period, end

    def amplitudes(self, time, source, output):
        pairs = [
            (tone(time, source, self.frequency, start, stop), tone(time, output, self.frequency, start, stop))
            for start, stop in self.windows()
        ]
        return np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs])


# CELL
@dataclass
class CellFit:
    frequency: float   # Hz
    gm: float          # S
    g3: float          # A/V^3
    rin: float         # ohm
    rout: float        # ohm

    def card(self, name):
        return (
            f".model {name} arl_cell gm={self.gm:.6g} g3={self.g3:.6g} "
            f"rin={self.rin:.6g} rout={self.rout:.6g}"
        )


def port_resistance(reflection, name):
    """The shunt resistance that takes the port's conductance; its susceptance is dropped."""
    if not np.isfinite(reflection) or abs(reflection) >= 1.0:
        raise FitError(f"{name} reflection {abs(reflection):.3f} is not that of a passive port")
    conductance = ((1.0 - reflection) / (1.0 + reflection)).real / Z0
    if conductance <= 0.0:
        raise FitError(f"{name} conductance {conductance:.3g} S is not positive")
    return 1.0 / conductance


def fit_ports(s11, s21, s12, s22):
    """Port resistances from the port conductances, and the gm that gives the cell's |S21| in 50 ohm."""
    values = np.array([s11, s21, s12, s22], dtype=complex)
    if not np.all(np.isfinite(values)):
        raise FitError("S-parameters that are not finite")
    if abs(s21) <= 1.0:
        raise FitError(f"|S21| = {abs(s21):.3f} is no forward gain; are input and output swapped?")
    if abs(s12) >= abs(s21):
        raise FitError("reverse transmission exceeds forward; are input and output swapped?")
    rin = port_resistance(s11, "input")
    rout = port_resistance(s22, "output")
    gm = abs(s21) * (rin + Z0) * (rout + Z0) / (2.0 * rin * rout * Z0)
    return rin, rout, gm


def fit_cubic(source, output, rin, limit_db=1.5, least_db=0.3):
    """g3/gm from the fundamental through a 50 ohm load against the source EMF.

    Below the clip the model's fundamental is (gm - 0.75 g3 V^2) V, with V the
    port voltage, so the voltage gain is fitted as a line in V^2 over the
    levels that compress by at most limit_db.
    """
    drive = np.abs(np.asarray(source))
    gain = np.abs(np.asarray(output)) / drive
    if len(drive) < 3 or np.any(np.diff(drive) <= 0):
        raise FitError("the power sweep needs at least three rising levels")
    if gain[0] <= 0.5:
        raise FitError(f"small-signal gain {20 * np.log10(2 * gain[0]):.2f} dB; are input and output swapped?")
    drop = 20.0 * np.log10(gain[0] / gain)
    used = drop <= limit_db
    if used.sum() < 3 or drop[used].max() < least_db:
        raise FitError(f"the sweep compresses by {drop.max():.2f} dB at most; the cubic term is not determined")
    voltage = drive * rin / (rin + Z0)
    matrix = np.column_stack([np.ones(used.sum()), -voltage[used] ** 2])
    (linear, cubic), *_ = np.linalg.lstsq(matrix, gain[used], rcond=None)
    if cubic <= 0.0 or linear <= 0.0:
        raise FitError("the gain does not fall with drive; the cubic term is not determined")
    return cubic / (0.75 * linear)


def fit_cell(frequency, s11, s21, s12, s22, ratio):
    rin, rout, gm = fit_ports(s11, s21, s12, s22)
    return CellFit(frequency, gm, ratio * gm, rin, rout)


def model_current(voltage, gm, g3):
    voltage = np.asarray(voltage, dtype=float)
    if g3 <= 0.0:
        return gm * voltage
    peak = np.sqrt(gm / (3.0 * g3))
    held = np.sign(voltage) * 2.0 / 3.0 * gm * peak
    return np.where(np.abs(voltage) < peak, gm * voltage - g3 * voltage**3, held)


# SWITCHES
TIE = 1e6  # ohm, DC path of each shared node


@dataclass
class SwitchFit:
    bank: str
    bit: int
    frequency: float     # Hz
    ron: float           # ohm, series, gate high
    coff: float          # F, gate low
    roff: float          # ohm, in parallel with coff
    cnode_on: float      # F, shared node to vss, gate high
    cnode_off: float     # F, shared node to vss, gate low

    def lines(self, on):
        """Each joined pair as a T: strip to shared node on each side, shared node to vss."""
        bit = self.bit
        lines = []
        for pair, strips in (("13", (1, 3)), ("24", (2, 4))):
            shared = f"j{bit}_{pair}"
            for line in strips:
                strip = f"s{bit}_{line}"
                if on:
                    lines.append(f"r{bit}_{line} {strip} {shared} {self.ron:.6g}")
                else:
                    lines.append(f"c{bit}_{line} {strip} {shared} {self.coff:.6g}")
                    lines.append(f"r{bit}_{line} {strip} {shared} {self.roff:.6g}")
            lines.append(f"cnode{bit}_{pair} {shared} vss {self.cnode_on if on else self.cnode_off:.6g}")
            lines.append(f"rnode{bit}_{pair} {shared} vss {TIE:.6g}")
        return lines


def node_capacitance(odd, even, omega, name):
    # The shunt's conductance is left out: with the strip's own junction
    # folded into the T it can come out slightly negative.
    capacitance = (1.0 / ((even - odd) / 2.0)).imag / omega
    if capacitance <= 0.0:
        raise FitError(f"{name}: shared node is not capacitive ({capacitance:.3g} F)")
    return capacitance


def fit_switch(bank, bit, frequency, odd_on, even_on, odd_off, even_off):
    """A joined pair from its strip impedances in the odd mode (strips in
    antiphase) and the even mode (in phase), with the gate high and low."""
    name = f"{bank} bit {bit}"
    values = np.array([odd_on, even_on, odd_off, even_off], dtype=complex)
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name}: impedances that are not finite")
    if abs(odd_on) >= abs(odd_off):
        raise FitError(f"{name}: the gate-high switch is no lower than the gate-low one; gates swapped?")
    omega = 2.0 * np.pi * frequency
    ron = odd_on.real
    if ron <= 0.0:
        raise FitError(f"{name}: on-resistance {ron:.3g} ohm")
    admittance = 1.0 / odd_off
    if admittance.imag <= 0.0 or admittance.real <= 0.0:
        raise FitError(f"{name}: off state is not a lossy capacitor ({admittance:.3g} S)")
    return SwitchFit(
        bank, bit, frequency, ron, admittance.imag / omega, 1.0 / admittance.real,
        node_capacitance(odd_on, even_on, omega, f"{name} on"),
        node_capacitance(odd_off, even_off, omega, f"{name} off"),
    )


# FIGURES
def worst_error(pairs):
    """Largest |model - transistors| over (model_db, transistor_db) pairs."""
    errors = [abs(model - transistor) for model, transistor in pairs]
    if not errors or not np.all(np.isfinite(errors)):
        raise FitError("no gain to compare")
    return max(errors)


def compression_point(pin_dbm, gain_db, drop_db=1.0):
    """Output power where the gain has fallen drop_db below its first level."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(pin_dbm) < 2 or np.any(np.diff(pin_dbm) <= 0):
        raise FitError("the power sweep needs rising input levels")
    drop = gain_db[0] - gain_db
    beyond = np.nonzero(drop >= drop_db)[0]
    if len(beyond) == 0:
        raise FitError(f"the sweep compresses by {drop.max():.2f} dB, less than {drop_db:g} dB")
    index = beyond[0]
    if index == 0:
        raise FitError("compressed at the first level")
    share = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    pin = pin_dbm[index - 1] + share * (pin_dbm[index] - pin_dbm[index - 1])
    return pin + gain_db[0] - drop_db
