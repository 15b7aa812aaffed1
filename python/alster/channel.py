import re
import resource
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alster.pwl import UI

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "channel.sp"

# AC grid: 10 MHz steps from 10 MHz to 40 GHz, which is also the FFT grid
F_STEP = 10e6
F_POINTS = 4000
T_STOP = 12e-9
T_STEP = 0.5e-12
T_MAX = 1e-12
FFT_POINTS = 100_000  # 1 ps output step over the 100 ns period of the grid


class ChannelCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class ChannelResult:
    frequency: np.ndarray
    sdd21: np.ndarray  # complex, 50 ohm ports with the dies' 200 fF at each end
    sdd21_alone: np.ndarray  # complex, 50 ohm ports without the dies' capacitance
    time: np.ndarray
    pulse: np.ndarray  # transient, differential volts at the load
    pulse_fft: np.ndarray  # predicted from SDD21 and the source pulse
    launch: float  # start of the pulse's first ramp
    loss_dc_db: float
    loss_4g_db: float
    loss_8g_db: float
    loss_16g_db: float
    loss_8g_with_dies_db: float
    max_difference_pct: float
    main_time: float
    main_volts: float
    pre1: float  # cursors as fractions of the main cursor
    post1: float
    post2: float
    group_delay: float  # at 1 GHz
    cpu_seconds: float

    @property
    def arrival(self):
        """Main cursor time after the launch of its symbol."""
        return self.main_time - self.launch


# DECK

def netlist(deck=DECK):
    """The deck up to .control, with its includes made absolute."""
    deck = Path(deck)
    text = deck.read_text()
    head = re.split(r"^\s*\.control\b", text, maxsplit=1, flags=re.M | re.I)[0]

    def absolute(match):
        return f"{match.group(1)}{(ROOT / match.group(2)).resolve()}"

    return re.sub(r"^(\s*\.include\s+)(\S+)", absolute, head, flags=re.M | re.I)


def source_pulse(text):
    """Differential open-circuit pulse (times, volts) and AC amplitude of vdp - vdn."""
    sides = {}
    for name in ("vdp", "vdn"):
        match = re.search(rf"^{name}\s.*$", text, flags=re.M | re.I)
        if not match:
            raise ChannelCheckError(f"deck has no source {name}")
        line = match.group(0)
        ac = re.search(r"\bac\s+([-+0-9.eE]+)", line, flags=re.I)
        pwl = re.search(r"pwl\s*\(([^)]*)\)", line, flags=re.I)
        if not ac or not pwl:
            raise ChannelCheckError(f"source {name} needs an ac value and a pwl: {line}")
        numbers = [spice_number(token) for token in pwl.group(1).split()]
        if len(numbers) % 2 or len(numbers) < 4:
            raise ChannelCheckError(f"odd pwl of {name}: {line}")
        sides[name] = (float(ac.group(1)), np.array(numbers[0::2]), np.array(numbers[1::2]))
    ac_p, tp, vp = sides["vdp"]
    ac_n, tn, vn = sides["vdn"]
    times = np.union1d(tp, tn)
    if np.any(np.diff(tp) <= 0) or np.any(np.diff(tn) <= 0):
        raise ChannelCheckError("pwl times must rise")
    volts = np.interp(times, tp, vp) - np.interp(times, tn, vn)
    if volts[0] != 0 or volts[-1] != 0:
        raise ChannelCheckError("the pulse must start and end at zero")
    return times, volts, ac_p - ac_n


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def spice_number(token):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", token.lower())
    if not match:
        raise ChannelCheckError(f"not a number: {token}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def control(ac_file, alone_file, tran_file, cdie):
    """Analyses of the deck: SDD21 with the dies' capacitance (cdie) and without it, then the
    pulse with it."""
    sweep = f"ac lin {F_POINTS} {F_STEP:g} {F_STEP * F_POINTS:g}"
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweep}
let hre = real(v(rp)-v(rn))
let him = imag(v(rp)-v(rn))
wrdata {ac_file} hre him
alterparam cdie=0
reset
{sweep}
let hre = real(v(rp)-v(rn))
let him = imag(v(rp)-v(rn))
wrdata {alone_file} hre him
alterparam cdie={cdie}
reset
tran {T_STEP:g} {T_STOP:g} 0 {T_MAX:g}
let vd = v(rp)-v(rn)
wrdata {tran_file} vd
.endc
.end
"""


# NGSPICE

def run(text, workdir, ngspice="ngspice"):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for name in ("ac.txt", "ac_alone.txt", "tran.txt"):
        (workdir / name).unlink(missing_ok=True)
    (workdir / "channel.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run([ngspice, "-b", "channel.sp"], cwd=workdir, capture_output=True,
                              text=True)
    except OSError as error:
        raise ChannelCheckError(f"ngspice did not run: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (workdir / "channel.log").write_text(log)
    if done.returncode != 0:
        tail = "\n".join(log.splitlines()[-5:])
        raise ChannelCheckError(f"ngspice exited with {done.returncode}:\n{tail}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise ChannelCheckError(f"ngspice reported: {errors[0].strip()}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ChannelCheckError(f"missing ngspice output {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    if header != list(names):
        raise ChannelCheckError(f"{path}: columns {header}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ChannelCheckError(f"{path}:{number}: not numbers: {line.strip()}") from None
        if len(values) != len(names):
            raise ChannelCheckError(f"{path}:{number}: {len(values)} columns, expected {len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise ChannelCheckError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ChannelCheckError(f"{path}: values not finite")
    return table.T


def read_ac(path, ac_amplitude):
    frequency, real, imag = read_table(path, ("frequency", "hre", "him"))
    expected = F_STEP * np.arange(1, F_POINTS + 1)
    if len(frequency) != F_POINTS or not np.allclose(frequency, expected, rtol=1e-9, atol=0):
        raise ChannelCheckError(f"{path}: frequency grid is not {F_POINTS} steps of {F_STEP:g} Hz")
    # S21 of the mixed-mode pair is twice the load voltage over the open-circuit source
    return frequency, 2 * (real + 1j * imag) / ac_amplitude


def read_tran(path):
    time, volts = read_table(path, ("time", "vd"))
    # ngspice writes the last point twice
    repeat = (np.diff(time) == 0) & (np.diff(volts) == 0)
    time = np.delete(time, np.nonzero(repeat)[0] + 1)
    volts = np.delete(volts, np.nonzero(repeat)[0] + 1)
    if time[0] != 0 or np.any(np.diff(time) <= 0) or abs(time[-1] - T_STOP) > T_STEP:
        raise ChannelCheckError(f"{path}: time axis does not run from 0 to {T_STOP:g} s")
    if np.max(np.diff(time)) > T_MAX * 1.001:
        raise ChannelCheckError(f"{path}: time step above {T_MAX:g} s")
    return time, volts


# ANALYSIS

def pwl_spectrum(frequency, times, volts):
    """Fourier transform of a piecewise-linear pulse that starts and ends at zero."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    slopes = np.diff(volts) / np.diff(times)
    kinks = np.diff(np.concatenate(([0.0], slopes, [0.0])))
    spectrum = np.empty(omega.shape, dtype=complex)
    zero = omega == 0
    spectrum[zero] = np.sum(np.diff(times) * (volts[1:] + volts[:-1]) / 2)
    w = omega[~zero]
    spectrum[~zero] = -np.exp(-1j * np.outer(w, times)) @ kinks / w**2
    return spectrum


def predict_pulse(frequency, sdd21, times, volts, points=FFT_POINTS):
    """Load voltage from the source pulse through sdd21/2, by an inverse FFT on the AC
    grid. The DC bin takes |S21| of the first point, because the coupling capacitors'
    16 kHz corner is invisible in a 12 ns window. Above the grid the response is zero,
    which is where the 25 ps ramp has its first spectral null."""
    step = frequency[0]
    if not np.allclose(frequency, step * np.arange(1, len(frequency) + 1), rtol=1e-9, atol=0):
        raise ChannelCheckError("the AC grid must be uniform from one step")
    grid = step * np.arange(points // 2 + 1)
    response = np.zeros(len(grid), dtype=complex)
    response[0] = abs(sdd21[0]) / 2
    response[1:len(frequency) + 1] = sdd21 / 2
    spectrum = pwl_spectrum(grid, times, volts) * response
    time = np.arange(points) / (step * points)
    return time, np.fft.irfft(spectrum, points) * points * step


def loss_db(frequency, sdd21, at):
    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at:
        raise ChannelCheckError(f"{at:g} Hz is not on the AC grid")
    return -20 * np.log10(abs(sdd21[index]))


def difference_pct(pulse, reference):
    """Largest difference of two responses, in percent of the first one's peak."""
    pulse = np.asarray(pulse)
    reference = np.asarray(reference)
    if pulse.shape != reference.shape:
        raise ChannelCheckError("responses on different time grids")
    peak = np.max(np.abs(pulse))
    if not peak > 0:
        raise ChannelCheckError("the pulse response is zero")
    return float(100 * np.max(np.abs(pulse - reference)) / peak)


def cursors(time, pulse, ui=UI):
    """Main cursor (time, volts) at the peak, and the cursors one UI before and one and
    two UI after it as fractions of the main cursor."""
    main = int(np.argmax(pulse))
    main_time = float(time[main])
    main_volts = float(pulse[main])
    if not main_volts > 0:
        raise ChannelCheckError("the pulse response has no positive peak")
    pre1, post1, post2 = (float(np.interp(main_time + k * ui, time, pulse)) / main_volts
                          for k in (-1, 1, 2))
    return main_time, main_volts, pre1, post1, post2


def check(workdir=None, ngspice="ngspice", deck=DECK):
    """Runs the deck in workdir, or in a temporary folder that is removed afterwards."""
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="channel_") as folder:
            return check(folder, ngspice, deck)
    workdir = Path(workdir)
    text = netlist(deck)
    cdie = re.search(r"^\s*\.param\s+cdie\s*=\s*(\S+)", text, flags=re.M | re.I)
    if not cdie:
        raise ChannelCheckError("the deck sets no parameter cdie for the dies' capacitance")
    times, volts, ac_amplitude = source_pulse(text)
    cpu = run(text + control("ac.txt", "ac_alone.txt", "tran.txt", cdie.group(1)), workdir, ngspice)
    frequency, sdd21 = read_ac(workdir / "ac.txt", ac_amplitude)
    _, alone = read_ac(workdir / "ac_alone.txt", ac_amplitude)
    tran_time, tran_volts = read_tran(workdir / "tran.txt")

    fft_time, fft_volts = predict_pulse(frequency, sdd21, times, volts)
    window = fft_time <= T_STOP
    time = fft_time[window]
    pulse_fft = fft_volts[window]
    pulse = np.interp(time, tran_time, tran_volts)
    main_time, main_volts, pre1, post1, post2 = cursors(time, pulse)
    launch = float(times[np.nonzero(volts)[0][0] - 1])

    phase = np.unwrap(np.angle(sdd21))
    delay = -np.gradient(phase, 2 * np.pi * frequency)
    return ChannelResult(
        frequency=frequency, sdd21=sdd21, sdd21_alone=alone, time=time, pulse=pulse,
        pulse_fft=pulse_fft, launch=launch,
        loss_dc_db=loss_db(frequency, alone, frequency[0]),
        loss_4g_db=loss_db(frequency, alone, 4e9),
        loss_8g_db=loss_db(frequency, alone, 8e9),
        loss_16g_db=loss_db(frequency, alone, 16e9),
        loss_8g_with_dies_db=loss_db(frequency, sdd21, 8e9),
        max_difference_pct=difference_pct(pulse, pulse_fft),
        main_time=main_time, main_volts=main_volts, pre1=pre1, post1=post1, post2=post2,
        group_delay=float(np.interp(1e9, frequency, delay)),
        cpu_seconds=cpu,
    )


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    result = check(argv[0] if argv else None)
    print(f"loss_dc_db = {result.loss_dc_db:.3f}")
    print(f"loss_4g_db = {result.loss_4g_db:.3f}")
    print(f"loss_8g_db = {result.loss_8g_db:.3f}")
    print(f"loss_16g_db = {result.loss_16g_db:.3f}")
    print(f"loss_8g_with_dies_db = {result.loss_8g_with_dies_db:.3f}")
    print(f"pulse_fft_difference_pct = {result.max_difference_pct:.3f}")
    print(f"main_cursor_ps = {result.main_time * 1e12:.1f}")
    print(f"arrival_ps = {result.arrival * 1e12:.1f}")
    print(f"group_delay_ps = {result.group_delay * 1e12:.1f}")
    print(f"main_cursor_mv = {result.main_volts * 1e3:.2f}")
    print(f"pre1 = {result.pre1:.4f}")
    print(f"post1 = {result.post1:.4f}")
    print(f"post2 = {result.post2:.4f}")
    print(f"cpu_s = {result.cpu_seconds:.2f}")


if __name__ == "__main__":
    main()
