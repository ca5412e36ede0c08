# Nanrail amplifier model

import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Pelgrom threshold mismatch of the 5 V devices, V um
AVT_N = 8.2e-3
AVT_P = 12e-3

# Design of the input stage, in unit currents I
PAIR_TAIL_UNITS = 4
MONITOR_TAIL_UNITS = 3
MONITOR_WIDTH_RATIO = 3

# Matching areas a side, um2
AREA_N_PAIR = 12.5 * 8
AREA_P_PAIR = 30 * 6
AREA_FOLD = 4 * 18.75 * 15
AREA_MIRROR = 4 * 30 * 8

DAC_UNITS = 32
NODE_STEPS = 60

# Rail trim: codes of 5 bits against a fixed 16 units, and gates whose sense copy is 1.1 times the reference
# The high gate's copy is 1.15 times, so that it stays shut at mid-supply at ss with low R and C.
RAIL_DAC_FIXED = 16
GATE_RATIO = 1.1
HIGH_GATE_RATIO = 1.15
RAIL_DISTANCE = 0.3

# Slew taken between 20% and 80% of the step, as the slew bench does, over this many output levels
SLEW_WINDOW = (0.2, 0.8)
SLEW_LEVELS = 60
SLEW_PASSES = 30
# Cut of the P monitor's current, in P units, that measures how much of it the N pair makes up
MONITOR_CUT = 0.01


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# EKV interpolation between weak and strong inversion
def channel_charge(v):
    """Normalised inversion charge at one channel end, sqrt(F(v)) = ln(1 + exp(v/2))."""
    if v > 80:
        return v / 2
    return math.log1p(math.exp(v / 2))


def charge_voltage(charge):
    """Normalised pinch-off less channel-end voltage that holds a charge, the inverse of channel_charge."""
    if charge <= 0:
        raise ValueError(f"channel charge {charge} is not positive")
    if charge > 40:
        return 2 * charge
    return 2 * math.log(math.expm1(charge))


@dataclass
class Device:
    """One device geometry of the kit at one corner and temperature, source-referenced EKV.

    In strong inversion the mobility falls with the overdrive, Vov = 2 n UT s, as 1 / (1 + theta Vov),
    where s is the normalised charge at the source end. The drain voltage enters the reverse charge
    divided by a factor m, so that the channel pinches off at the Vdsat of the kit's model, 2 m UT s,
    rather than at the weak-inversion slope's. At theta = 0 and m = 1 this is the plain EKV law.
    """
    n0: float
    ispec: float
    vt0: float
    temp_c: float
    theta: float = 0.0
    drain_factor: float = 1.0
    gamma: float = 0.0
    psi: float = 1.0
    psi_n: float = 1.0

    @property
    def ut(self):
        return thermal_voltage(self.temp_c)

    def slope(self, vsb=0.0):
        """Slope factor, falling with the source-bulk voltage as the depletion widens."""
        if self.gamma == 0.0:
            return self.n0
        return 1 + (self.n0 - 1) * math.sqrt(self.psi_n / (self.psi_n + vsb))

    def threshold(self, vsb=0.0):
        return self.vt0 + self.gamma * (math.sqrt(self.psi + vsb) - math.sqrt(self.psi))

    def specific_current(self, vsb=0.0):
        """Ispec = 2 n K' UT^2 W/L, so it follows the slope factor."""
        return self.ispec * self.slope(vsb) / self.n0

    def forward(self, vgs, vsb=0.0):
        return (vgs - self.threshold(vsb)) / (self.slope(vsb) * self.ut)

    def degradation(self, charge, vsb=0.0):
        return 1 + 2 * self.theta * self.slope(vsb) * self.ut * charge

    def current(self, vgs, vds, vsb=0.0, scale=1.0):
        forward = self.forward(vgs, vsb)
        source, drain = channel_charge(forward), channel_charge(forward - vds / (self.drain_factor * self.ut))
        return scale * self.specific_current(vsb) * (source ** 2 - drain ** 2) / self.degradation(source, vsb)

    def saturated_current(self, vgs, vsb=0.0, scale=1.0):
        charge = channel_charge(self.forward(vgs, vsb))
        return scale * self.specific_current(vsb) * charge ** 2 / self.degradation(charge, vsb)

    def charge_at(self, drain_current, vsb=0.0, scale=1.0):
        """Source-end charge s that carries a saturated drain current, from Is s^2 = Id (1 + 2 theta n UT s)."""
        ispec = scale * self.specific_current(vsb)
        linear = self.theta * self.slope(vsb) * self.ut * drain_current
        return (linear + math.sqrt(linear ** 2 + ispec * drain_current)) / ispec

    def gate_voltage(self, drain_current, vsb=0.0, scale=1.0):
        """Vgs that carries a saturated drain current."""
        charge = self.charge_at(drain_current, vsb, scale)
        return self.threshold(vsb) + self.slope(vsb) * self.ut * charge_voltage(charge)

    def gm(self, drain_current, vsb=0.0, scale=1.0):
        """gm = Id (1 - exp(-s)) (1 + theta n UT s) / (n UT s (1 + 2 theta n UT s)), saturated."""
        charge = self.charge_at(drain_current, vsb, scale)
        n_ut = self.slope(vsb) * self.ut
        if charge < 1e-6:
            return drain_current / n_ut
        return (drain_current * -math.expm1(-charge) * (1 + self.theta * n_ut * charge)
                / (n_ut * charge * (1 + 2 * self.theta * n_ut * charge)))


def fit_device(weak, low, high, temp_c, vdsat=None):
    """n, Ispec, theta and VT of one geometry, source on bulk, from (drain current, gm, Vgs) at three currents.

    gm/Id in weak inversion gives n. Ispec and theta then meet gm at the two working currents, four
    times apart, and Vgs at the lower one gives VT. The kit model's Vdsat at the lower current, where
    given, sets the drain factor m.
    """
    ut = thermal_voltage(temp_c)
    if not math.isclose(high[0], 4 * low[0], rel_tol=1e-3):
        raise ValueError(f"fit currents {low[0]:.4g} and {high[0]:.4g} A are not four times apart")
    if not weak[0] < low[0] / 10:
        raise ValueError(f"weak-inversion current {weak[0]:.4g} A is not well below {low[0]:.4g} A")
    for current, gm, _ in (weak, low, high):
        if current <= 0 or gm <= 0:
            raise ValueError(f"current {current:.4g} A and gm {gm:.4g} S must both be positive")

    def ispec_for(n, theta):
        """Ispec that meets gm at the lower working current; a larger Ispec means a larger gm."""
        low_log, high_log = math.log(1e-13), math.log(1e-1)
        for _ in range(100):
            middle = (low_log + high_log) / 2
            device = Device(n0=n, ispec=math.exp(middle), vt0=0.0, temp_c=temp_c, theta=theta)
            if device.gm(low[0]) < low[1]:
                low_log = middle
            else:
                high_log = middle
        return math.exp((low_log + high_log) / 2)

    def high_error(n, theta):
        device = Device(n0=n, ispec=ispec_for(n, theta), vt0=0.0, temp_c=temp_c, theta=theta)
        return device.gm(high[0]) - high[1]

    # The weak point is not quite at zero inversion, so n is refined a fixed number of times
    n, theta = weak[0] / (weak[1] * ut), 0.0
    for _ in range(4):
        if high_error(n, 0.0) <= 0:
            theta = 0.0
        else:
            # gm at the higher current falls with theta only up to a point, so the first crossing is taken
            grid = [0.0] + [0.125 * 2 ** step for step in range(9)]
            crossing = next((index for index, value in enumerate(grid) if high_error(n, value) <= 0), None)
            if crossing is None:
                raise ValueError(f"no mobility factor up to {grid[-1]} 1/V meets gm at {high[0]:.4g} A")
            low_theta, high_theta = grid[crossing - 1], grid[crossing]
            for _ in range(60):
                middle = (low_theta + high_theta) / 2
                if high_error(n, middle) > 0:
                    low_theta = middle
                else:
                    high_theta = middle
            theta = (low_theta + high_theta) / 2
        ispec = ispec_for(n, theta)
        device = Device(n0=n, ispec=ispec, vt0=0.0, temp_c=temp_c, theta=theta)
        n = n * device.gm(weak[0]) / weak[1]
    if not 1.0 < n < 3.0:
        raise ValueError(f"slope factor {n:.3f} lies outside 1 to 3")
    device = Device(n0=n, ispec=ispec, vt0=0.0, temp_c=temp_c, theta=theta)
    charge = device.charge_at(low[0])
    vt0 = low[2] - n * ut * charge_voltage(charge)
    drain_factor = 1.0
    if vdsat is not None:
        if vdsat <= 0:
            raise ValueError(f"Vdsat {vdsat:.4g} V is not positive")
        drain_factor = vdsat / (2 * ut * charge)
    return Device(n0=n, ispec=ispec, vt0=vt0, temp_c=temp_c, theta=theta, drain_factor=drain_factor)


def fit_body(device, fits):
    """Body effect of a geometry whose bulk stays at the rail, from fits at two source-bulk voltages.

    VT(Vsb) = VT0 + gamma (sqrt(psi + Vsb) - sqrt(psi)), and the slope factor falls as
    n(Vsb) = 1 + (n0 - 1) sqrt(psi_n / (psi_n + Vsb)), with its own psi_n fitted to the slope factors.
    """
    (vsb_one, fit_one), (vsb_two, fit_two) = sorted(fits, key=lambda item: item[0])
    rise_one, rise_two = fit_one.vt0 - device.vt0, fit_two.vt0 - device.vt0
    if not 0 < rise_one < rise_two:
        raise ValueError(f"threshold rises {rise_one:.4f} and {rise_two:.4f} V do not grow with the source voltage")
    target = rise_two / rise_one

    def shape(psi):
        return (math.sqrt(psi + vsb_two) - math.sqrt(psi)) / (math.sqrt(psi + vsb_one) - math.sqrt(psi))

    # The ratio rises from sqrt(v2/v1) at psi = 0 towards v2/v1 as psi grows
    low, high = 1e-4, 1e3
    if not shape(low) < target < shape(high):
        raise ValueError(f"threshold rise ratio {target:.4f} fits no surface potential")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if shape(middle) < target:
            low = middle
        else:
            high = middle
    psi = math.sqrt(low * high)
    gamma = rise_one / (math.sqrt(psi + vsb_one) - math.sqrt(psi))

    def slope_error(psi_n):
        return sum((1 + (device.n0 - 1) * math.sqrt(psi_n / (psi_n + vsb)) - fit.n0) ** 2
                   for vsb, fit in ((vsb_one, fit_one), (vsb_two, fit_two)))

    low, high = math.log(1e-3), math.log(1e3)
    for _ in range(120):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if slope_error(math.exp(first)) < slope_error(math.exp(second)):
            high = second
        else:
            low = first
    return Device(n0=device.n0, ispec=device.ispec, vt0=device.vt0, temp_c=device.temp_c, theta=device.theta,
                  drain_factor=device.drain_factor, gamma=gamma, psi=psi, psi_n=math.exp((low + high) / 2))


def solve_node(balance, low, high):
    """Root of a balance that rises with the node voltage, by bisection over a fixed count."""
    if balance(low) > 0 or balance(high) < 0:
        raise ValueError(f"no node voltage between {low:.3f} and {high:.3f} V balances the currents")
    for _ in range(NODE_STEPS):
        middle = (low + high) / 2
        if balance(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def tail_current(device, unit_current, units, vds):
    """Tail of repeated units, saturated at units x the bias unit and falling in triode."""
    vgs = device.gate_voltage(unit_current)
    return units * unit_current * device.current(vgs, vds) / device.saturated_current(vgs)


@dataclass
class Steering:
    """Input stage with its gates apart.

    The pair currents are the differences of each pair's two sides, which is what reaches the fold nodes.
    The P side's off devices have their gates at off_gate and their sources and wells at p_source (pair)
    and p_monitor_source (monitor). take_up is the share of a cut in the P monitor's current that the N
    pair makes up, 1 while the N tail is saturated and 0 once the N pair is off.
    """
    n_pair: float
    p_pair: float
    p_monitor: float
    p_source: float
    p_monitor_source: float
    off_gate: float
    take_up: float = 1.0


@dataclass
class InputStage:
    n_pair: Device
    p_pair: Device
    n_tail: Device
    p_tail: Device
    unit_n: float
    unit_p: float
    vdd: float

    def monitor_sources(self, inp, inn=None):
        """Common sources of the N and P monitor pairs, each pair limited by its 3I tail leaving saturation.

        The inn gates sit at inp unless given, and with the gates apart the N monitor follows the higher
        gate and the P monitor the lower one.
        """
        gates = (inp, inp if inn is None else inn)

        def n_balance(vsmn):
            pair = sum(self.n_pair.saturated_current(gate - vsmn, vsmn, MONITOR_WIDTH_RATIO) for gate in gates)
            return tail_current(self.n_tail, self.unit_n, MONITOR_TAIL_UNITS, vsmn) - pair

        def p_balance(vsmp):
            pair = sum(self.p_pair.saturated_current(vsmp - gate, 0.0, MONITOR_WIDTH_RATIO) for gate in gates)
            return pair - tail_current(self.p_tail, self.unit_p, MONITOR_TAIL_UNITS, self.vdd - vsmp)

        return solve_node(n_balance, 0.0, self.vdd), solve_node(p_balance, 0.0, self.vdd)

    def monitor_tails(self, vsmn, vsmp):
        """Monitor tail currents at their common sources."""
        return (tail_current(self.n_tail, self.unit_n, MONITOR_TAIL_UNITS, vsmn),
                tail_current(self.p_tail, self.unit_p, MONITOR_TAIL_UNITS, self.vdd - vsmp))

    def monitor_currents(self, inp, inn=None):
        """Currents of the N and P monitor pairs."""
        return self.monitor_tails(*self.monitor_sources(inp, inn))

    def pair_sources(self, inp, inn=None, monitors=None):
        """Common sources of the N and P pairs.

        The P monitor feeds its current into the N tail and the N monitor draws its current
        from the P tail, so each pair gets 4I less the other side's monitor current.
        """
        gates = (inp, inp if inn is None else inn)
        n_monitor, p_monitor = monitors or self.monitor_currents(*gates)

        def n_balance(vcmn):
            pair = sum(self.n_pair.saturated_current(gate - vcmn, vcmn) for gate in gates)
            return tail_current(self.n_tail, self.unit_n, PAIR_TAIL_UNITS, vcmn) - p_monitor - pair

        def p_balance(vcmp):
            pair = sum(self.p_pair.saturated_current(vcmp - gate) for gate in gates)
            return pair + n_monitor - tail_current(self.p_tail, self.unit_p, PAIR_TAIL_UNITS, self.vdd - vcmp)

        return solve_node(n_balance, 0.0, self.vdd), solve_node(p_balance, 0.0, self.vdd)

    def operating_point(self, cm):
        """Pair currents and the N pair's source voltage at one common mode."""
        vcmn, vcmp = self.pair_sources(cm)
        return 2 * self.n_pair.saturated_current(cm - vcmn, vcmn), 2 * self.p_pair.saturated_current(vcmp - cm), vcmn

    def steering(self, inp, inn):
        """The stage with its gates apart: what each pair passes to the fold nodes, and the P side's sources."""
        vsmn, vsmp = self.monitor_sources(inp, inn)
        n_monitor, p_monitor = self.monitor_tails(vsmn, vsmp)
        vcmn, vcmp = self.pair_sources(inp, inn, (n_monitor, p_monitor))
        p_sides = [self.p_pair.saturated_current(vcmp - gate) for gate in (inp, inn)]

        def n_pair_at(vcmn):
            sides = [self.n_pair.saturated_current(gate - vcmn, vcmn) for gate in (inp, inn)]
            return abs(sides[0] - sides[1])

        # Cut the P monitor's current by a little and see how much of it the N pair makes up
        cut = MONITOR_CUT * self.unit_p
        vcmn_cut, _ = self.pair_sources(inp, inn, (n_monitor, p_monitor - cut))
        take_up = min(1.0, max(0.0, (n_pair_at(vcmn_cut) - n_pair_at(vcmn)) / cut))
        return Steering(n_pair=n_pair_at(vcmn), p_pair=abs(p_sides[0] - p_sides[1]), p_monitor=p_monitor,
                        p_source=vcmp, p_monitor_source=vsmp, off_gate=max(inp, inn), take_up=take_up)

    def transconductance(self, cm):
        """Input gm, both pairs at balance, each device at half its pair's current."""
        n_current, p_current, vcmn = self.operating_point(cm)
        gm_n = self.n_pair.gm(n_current / 2, vcmn) if n_current > 0 else 0.0
        gm_p = self.p_pair.gm(p_current / 2) if p_current > 0 else 0.0
        return gm_n + gm_p


@dataclass
class OutputStage:
    miller: float
    gm_out: float
    gate: float
    load: float

    def second_pole(self):
        """Split second pole of a Miller stage, gm2 Cc / (C1 C2 + Cc (C1 + C2)), in rad/s."""
        c1, c2, cc = self.gate, self.load, self.miller
        return self.gm_out * cc / (c1 * c2 + cc * (c1 + c2))

    def unity_gain_frequency(self, gm_in):
        """Frequency where gm / (w Cc) times the second-pole roll-off falls to one, in Hz."""
        first = gm_in / self.miller
        pole = self.second_pole()
        square = pole ** 2 / 2 * (math.sqrt(1 + 4 * first ** 2 / pole ** 2) - 1)
        return math.sqrt(square) / (2 * math.pi)


def offset_sigma(gm_n, gm_p, gm_fold, gm_mirror):
    """Input offset sigma from the threshold mismatch of pairs, fold sinks and top mirror, in V."""
    gm_in = gm_n + gm_p
    terms = [
        (AVT_N / math.sqrt(AREA_N_PAIR)) * gm_n / gm_in,
        (AVT_P / math.sqrt(AREA_P_PAIR)) * gm_p / gm_in,
        (AVT_N / math.sqrt(AREA_FOLD)) * gm_fold / gm_in,
        (AVT_P / math.sqrt(AREA_MIRROR)) * gm_mirror / gm_in,
    ]
    return math.sqrt(sum(term ** 2 for term in terms))


def trim_step(dac_reference, gm_in):
    """Input-referred trim step, one DAC unit of the reference over the input gm, in V."""
    return dac_reference / DAC_UNITS / gm_in


def step_change(step_trim, steps):
    """Largest relative change of the step from its value at the trim temperature."""
    return max(abs(step / step_trim - 1) for step in steps)


def rail_gate(sense_fraction, ratio=GATE_RATIO):
    """Share of the rail reference that a gate passes: the reference less the sense copy, clamped at zero."""
    return max(0.0, 1.0 - ratio * sense_fraction)


def rail_gates(stage, vdd, levels=None):
    """Both gates at mid-supply and at each trim point, the sense pairs taken as copies of their monitors.

    The high gate follows the P monitor, which is off near vdd, and the low gate the N monitor.
    """
    levels = levels or (vdd / 2, vdd - RAIL_DISTANCE, RAIL_DISTANCE)
    n_full = MONITOR_TAIL_UNITS * stage.unit_n
    p_full = MONITOR_TAIL_UNITS * stage.unit_p
    gates = {"high": {}, "low": {}}
    for level in levels:
        n_monitor, p_monitor = stage.monitor_currents(level)
        gates["high"][level] = rail_gate(p_monitor / p_full, HIGH_GATE_RATIO)
        gates["low"][level] = rail_gate(n_monitor / n_full)
    return gates


def rail_correction(code, step, gate):
    """Input-referred correction of a rail DAC at a pin code from -16 to +15, through its gate, in V."""
    return gate * code * step


def trim_drift(correction, step_trim, steps):
    """Largest move of a trimmed offset, the correction scaled by the step's change from trim to each temperature."""
    return max(abs(correction * (step / step_trim - 1)) for step in steps)


def thermal_noise_density(devices, gm_in, temp_c):
    """Input-referred white noise, 4kT n gamma gm of each device referred through gm_in, in V/rtHz.

    Each entry is (gm, slope factor, inversion coefficient); the excess factor moves from 1/2 in weak
    inversion to 2/3 in strong inversion.
    """
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    total = 0.0
    for gm, slope, ic in devices:
        excess = (0.5 + (2 / 3) * ic) / (1 + ic)
        total += kt4 * slope * excess * gm
    return math.sqrt(total) / gm_in


@dataclass
class GateCurve:
    """Capacitance from the gate of an off P device to its source and well, against the gate's rise above them.

    Between the points it is interpolated, and beyond the ends it is held at the end values.
    """
    points: list

    def __post_init__(self):
        voltages = [voltage for voltage, _ in self.points]
        if len(self.points) < 2 or voltages != sorted(set(voltages)):
            raise ValueError(f"gate curve voltages {voltages} do not rise")
        if any(not capacitance > 0 for _, capacitance in self.points):
            raise ValueError("gate curve capacitances must be positive")

    def at(self, voltage):
        points = self.points
        if voltage <= points[0][0]:
            return points[0][1]
        for (low, low_value), (high, high_value) in zip(points, points[1:]):
            if voltage <= high:
                return low_value + (high_value - low_value) * (voltage - low) / (high - low)
        return points[-1][1]


def slew_rate(n_pair, p_pair, miller, p_monitor=0.0, returned=0.0, taken=0.0, take_up=1.0, passes=SLEW_PASSES):
    """Slew at one output level, in V/s.

    The pair currents are the only net charge into the cascode sources, so they alone charge the Miller
    capacitors, while the fold sources and the class-AB branch carry the same current in and out and the
    driver gates stand still. As out moves, the off device of the P monitor takes returned x slew from the
    monitor's share (at most all of it), of which the N pair makes up take_up from its tail, and the off
    device of the P pair takes taken x slew from the P pair. Both follow the slew, so the sum is solved
    by passes.
    """
    if miller <= 0:
        raise ValueError(f"Miller capacitance {miller:.4g} F is not positive")
    if min(n_pair, p_pair, p_monitor, returned, taken) < 0 or n_pair + p_pair <= 0:
        raise ValueError(f"pair currents {n_pair:.4g} and {p_pair:.4g} A steer no current")
    if not 0 <= take_up <= 1:
        raise ValueError(f"take-up {take_up:.4g} lies outside 0 to 1")
    slew = (n_pair + p_pair) / miller
    for _ in range(passes):
        handed = take_up * min(returned * slew, p_monitor)
        lost = min(taken * slew, p_pair)
        slew = (n_pair + handed + p_pair - lost) / miller
    return slew


def edge_slew(stage, miller, start, end, pair_gate=None, monitor_gate=None, window=SLEW_WINDOW, levels=SLEW_LEVELS):
    """Mean slew of a buffer step from start to end across a window of the step, in V/s.

    inp has jumped to end while inn follows out, so each pair and monitor is steered by its own gates as
    out crosses the window. Where out enters the dead zone of one pair, that pair's monitor turns off too,
    and the other pair carries its whole 4I tail. The time across the window adds up the level steps over
    the slew at each level. Without gate curves the off devices take no current.
    """
    first, last = (start + fraction * (end - start) for fraction in window)
    if first == last:
        raise ValueError(f"the window from {first:.4g} to {last:.4g} V is empty")
    width = (last - first) / levels
    time = 0.0
    for index in range(levels):
        steered = stage.steering(end, first + (index + 0.5) * width)
        taken = pair_gate.at(steered.off_gate - steered.p_source) if pair_gate else 0.0
        returned = monitor_gate.at(steered.off_gate - steered.p_monitor_source) if monitor_gate else 0.0
        time += abs(width) / slew_rate(steered.n_pair, steered.p_pair, miller, steered.p_monitor, returned, taken,
                                       steered.take_up)
    return abs(last - first) / time


def wake_time(step, slew, ugf, settle):
    """Wake from a discharged load, the slewed part then settling to the error band, in s."""
    return step / slew + math.log(step / settle) / (2 * math.pi * ugf)
