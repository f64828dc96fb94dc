"""Charge-based, cycle-accurate loop of the four-stage charge-sharing rotation."""

from __future__ import annotations

import dataclasses
import math

import numpy as np

from .values import BOLTZMANN, STAGES, LoopValues

# Normal draws per period: H2 share (C_S, C_FB), H1 share, H2Z join, C_FB precharge, sampling
DRAWS = 6
BLOCK = 4096


@dataclasses.dataclass(frozen=True)
class Run:
    """bits[a, n] is y[n] (0 or 1) for amplitude a; decisions holds the comparator's differential input."""

    bits: np.ndarray
    decisions: np.ndarray
    amplitudes: np.ndarray
    first_hold: np.ndarray | None = None

    @property
    def output(self) -> np.ndarray:
        return 2.0 * self.bits - 1.0


def sine_inputs(amplitudes, n_samples: int, signal_bin: int) -> np.ndarray:
    """Differential input in volts, [a, n], sampled at the end of each CLK period."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    if amplitudes.ndim != 1 or not np.all(np.isfinite(amplitudes)):
        raise ValueError("amplitudes must be a finite 1-D sequence")
    if n_samples < 8:
        raise ValueError("the loop needs at least 8 periods")
    phase = 2 * np.pi * signal_bin * np.arange(n_samples) / n_samples
    return amplitudes[:, None] * np.sin(phase)[None, :]


def _injection_curve(values: LoopValues):
    voltages, charges = values.input_injection
    if not voltages:
        return None
    voltages, charges = np.asarray(voltages), np.asarray(charges)
    return lambda level: np.interp(level, voltages, charges)


def _columns(values, count: int) -> list[LoopValues]:
    if isinstance(values, LoopValues):
        return [values] * count
    values = list(values)
    if len(values) != count or not all(isinstance(item, LoopValues) for item in values):
        raise ValueError(f"give one LoopValues or one for each of the {count} input rows")
    return values


def _stack(columns: list[LoopValues], name: str) -> np.ndarray:
    """A field of every column, with the column as the last axis."""
    return np.moveaxis(np.asarray([getattr(column, name) for column in columns], dtype=float), 0, -1)


def simulate(values, amplitudes=None, n_samples: int = 1 << 16, signal_bin: int = 59, seed: int = 1,
             inputs: np.ndarray | None = None, forced: np.ndarray | None = None, trace: bool = False) -> Run:
    """Run the loop from reset for many columns at once.

    Each column has its own input row (a sine of one of the amplitudes, or a row of inputs) and its own
    LoopValues, so amplitude, mismatch and parameter sweeps share one pass over the periods. forced, when
    given, replaces every decision by its bit (0 or 1), which opens the loop for impulse responses. With
    trace, the P side of C_H1 after each of its sharing events is kept in first_hold.
    """
    if inputs is None:
        if amplitudes is None:
            raise ValueError("give amplitudes or inputs")
        inputs = sine_inputs(amplitudes, n_samples, signal_bin)
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    if inputs.ndim != 2 or inputs.shape[1] < 8 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be a finite [column, period] array of at least 8 periods")
    count, periods = inputs.shape
    columns = _columns(values, count)
    curves = {column.input_injection for column in columns}
    if len(curves) > 1:
        raise ValueError("every column must share one input injection curve")
    curve = _injection_curve(columns[0])
    if forced is not None:
        forced = np.broadcast_to(np.asarray(forced), (count, periods))
        if not np.all((forced == 0) | (forced == 1)):
            raise ValueError("forced bits must be 0 or 1")
        forced = np.ascontiguousarray(forced.T).astype(bool)
    rng = np.random.default_rng(seed)
    noisy = any(column.thermal_noise for column in columns)
    noise_scale = np.asarray([1.0 if column.thermal_noise else 0.0 for column in columns])
    kt = BOLTZMANN * _stack(columns, "temperature") * noise_scale
    period = 1.0 / _stack(columns, "fs")
    sign = np.array([1.0, -1.0])[:, None]
    half_inputs = np.ascontiguousarray(inputs.T) * 0.5

    # Capacitors as [side, column] and [stage, side, column]
    c_s = np.moveaxis(_stack(columns, "c_s"), 1, 0)
    c_p = np.moveaxis(_stack(columns, "c_p"), 1, 0)
    c_h1, c_h2, c_h2z, c_fb = (_stack(columns, name) for name in ("c_h1", "c_h2", "c_h2z", "c_fb"))
    e_sample, e_h1, e_h2, e_h2z, e_fb = (_stack(columns, f"residual_{name}") for name in ("sample", "h1", "h2", "h2z", "fb"))
    settling = {name: bool(np.any(value)) for name, value in
                (("sample", e_sample), ("h1", e_h1), ("h2", e_h2), ("h2z", e_h2z), ("fb", e_fb))}

    # Sharing weights of each stage
    plate = c_s + c_p
    total_h2 = c_h2 + plate + c_fb
    weight_h2, weight_plate, weight_fb = c_h2 / total_h2, plate / total_h2, c_fb / total_h2
    total_h1 = c_h1 + c_s + c_p
    weight_h1, weight_across, weight_top = c_h1 / total_h1, c_s / total_h1, c_p / total_h1
    weight_join = c_h2 / (c_h2 + c_h2z)
    weight_float = c_p / plate
    sigma_plate = np.sqrt(kt * plate * (total_h2 - plate) / total_h2)
    sigma_fb = np.sqrt(kt * c_fb * (total_h2 - c_fb) / total_h2)
    sigma_h1 = np.sqrt(kt * plate * c_h1 / total_h1)
    sigma_join = np.sqrt(kt * c_h2 * c_h2z / (c_h2 + c_h2z))
    # A loop without C_FB (beta 0) is allowed, so its precharge carries no noise or injection
    has_feedback = c_fb > 0
    sigma_precharge = np.sqrt(kt / np.where(has_feedback, c_fb, 1.0)) * has_feedback
    sigma_sample = np.sqrt(kt / c_s)
    comparator_sigma = _stack(columns, "comparator_noise")
    offset = _stack(columns, "comparator_offset")

    # Constant charges per period, as voltage steps
    step_h1 = (_stack(columns, "injection_h1") + _stack(columns, "leakage_h1") * period) / c_h1
    step_h2_share = _stack(columns, "injection_h2") / c_h2
    step_h2_join = (_stack(columns, "injection_h2z") + _stack(columns, "leakage_h2") * period) / c_h2
    safe_h2z = np.where(c_h2z > 0, c_h2z, 1.0)
    step_h2z = _stack(columns, "leakage_h2z") * period / safe_h2z * (c_h2z > 0)
    step_fb = _stack(columns, "injection_fb") / np.where(has_feedback, c_fb, 1.0) * has_feedback
    step_sample = _stack(columns, "injection_sample") / c_s
    constant_steps = any(np.any(step) for step in (step_h1, step_h2_share, step_h2_join, step_h2z, step_fb, step_sample))

    # Reset: every plate at VCM, Y low, C_FB precharged to -y
    reference = _stack(columns, "vr") * sign
    across = np.zeros((STAGES, 2, count))
    v1 = np.zeros((2, count))
    v2 = np.zeros((2, count))
    vz = np.zeros((2, count))
    dac = -reference
    f = reference.copy()
    sampled_top = np.zeros((2, count))
    bits = np.zeros((periods, count), dtype=np.int8)
    decisions = np.zeros((periods, count))
    first_hold = np.zeros((periods, count)) if trace else None
    draws = None
    comparator = np.zeros((BLOCK, count))

    for n in range(periods):
        if n % BLOCK == 0:
            size = min(BLOCK, periods - n)
            draws = rng.standard_normal((size, DRAWS, 2, count)) if noisy else None
            if np.any(comparator_sigma):
                comparator = rng.standard_normal((size, count)) * comparator_sigma
        step = n % BLOCK
        k0, k1, k2 = n % STAGES, (n - 1) % STAGES, (n - 2) % STAGES

        # Share stage k2 with C_H2 and C_FB
        held = across[k2]
        final = weight_h2[k2] * v2 + weight_plate[k2] * held + weight_fb[k2] * f
        if settling["h2"] or settling["fb"]:
            v2 = final + e_h2 * (v2 - final)
            held = final + e_h2 * (held - final)
            f = final + e_fb * (f - final)
        else:
            v2, held, f = final, final.copy(), final
        if noisy:
            q_plate = draws[step, 0] * sigma_plate[k2]
            held += q_plate / plate[k2]
            v2 = v2 - (q_plate + draws[step, 1] * sigma_fb[k2]) / c_h2
        if constant_steps:
            v2 = v2 + step_h2_share
        across[k2] = held

        # Decide at the falling edge of CLK1
        level = v2[0] - v2[1] + offset + comparator[step]
        y = level > 0 if forced is None else forced[n]
        bits[n] = y
        decisions[n] = level

        # Share stage k1 with C_H1 over the whole period
        held = across[k1]
        final = weight_h1[k1] * v1 + weight_across[k1] * held + weight_top[k1] * sampled_top
        if settling["h1"]:
            v1 = final + e_h1 * (v1 - final)
            held = final + e_h1 * (held - final)
        else:
            v1, held = final, final.copy()
        if noisy:
            q = draws[step, 2] * sigma_h1[k1]
            held += q / plate[k1]
            v1 = v1 - q / c_h1
        if constant_steps:
            v1 = v1 + step_h1
        across[k1] = held
        if trace:
            first_hold[n] = v1[0]

        # Join C_H2 and C_H2Z during CLK2
        final = weight_join * v2 + (1 - weight_join) * vz
        if settling["h2z"]:
            v2, vz = final + e_h2z * (v2 - final), final + e_h2z * (vz - final)
        else:
            v2, vz = final, final
        if noisy:
            q = draws[step, 3] * sigma_join
            v2 = v2 + q / c_h2
            vz = vz - q / safe_h2z
        if constant_steps:
            v2 = v2 + step_h2_join
            vz = vz + step_h2z

        # Precharge C_FB to -y
        dac = np.where(y, reference, -reference)
        f = -dac + e_fb * (f + dac) if settling["fb"] else -dac
        if constant_steps:
            f = f + step_fb
        if noisy:
            f = f + draws[step, 4] * sigma_precharge

        # Sample VDAC - VIN on stage k0
        # In the model's signs the top plate is driven to -dac and the bottom plate to -vin.
        vin = sign * half_inputs[n]
        target = vin - dac
        if settling["sample"]:
            # The top plate floats through CLK1 with the charge that the C_H2 share left, while the bottom
            # plate moves from VCM to VIN, and DACW settles from that state.
            start = across[k0] + weight_float[k0] * vin
            left = e_sample * (start - target)
            sampled, sampled_top = target + left, left - dac
        else:
            sampled, sampled_top = target, -dac

        # Add injection and kT/C charge
        # They are booked on C_S alone, which is exact because C_H1 sees only the summing node's total charge.
        if constant_steps:
            sampled = sampled + step_sample[k0]
        if curve is not None:
            sampled = sampled + curve(vin) / c_s[k0]
        if noisy:
            sampled = sampled + draws[step, 5] * sigma_sample[k0]
        across[k0] = sampled

    held_trace = None if first_hold is None else np.ascontiguousarray(first_hold.T)
    return Run(bits=np.ascontiguousarray(bits.T), decisions=np.ascontiguousarray(decisions.T),
               amplitudes=np.abs(inputs).max(axis=1), first_hold=held_trace)


def simulate_single(values: LoopValues, inputs) -> tuple[list[int], list[float]]:
    """The same loop for one input sequence, in plain Python floats, without noise. Used as a second simulation."""
    inputs = [float(value) for value in inputs]
    if len(inputs) < 8 or not all(math.isfinite(value) for value in inputs):
        raise ValueError("inputs must be at least 8 finite values")
    if values.thermal_noise or values.comparator_noise:
        raise ValueError("the plain loop runs without noise")
    vr = values.vr
    leak_time = 1.0 / values.fs
    curve = _injection_curve(values)
    bits, decisions = [], []
    side_sign = (1.0, -1.0)
    across = [[0.0] * STAGES for _ in range(2)]
    top = [[0.0] * STAGES for _ in range(2)]
    v1, v2, vz = [0.0, 0.0], [0.0, 0.0], [0.0, 0.0]
    dac = [-vr, vr]
    f = [vr, -vr]
    for n, differential in enumerate(inputs):
        k0, k1, k2 = n % STAGES, (n - 1) % STAGES, (n - 2) % STAGES
        for side in range(2):
            plate = values.c_s[side][k2] + values.c_p[side][k2]
            c_h2, c_fb = values.c_h2[side], values.c_fb[side]
            final = (c_h2 * v2[side] + plate * across[side][k2] + c_fb * f[side]) / (c_h2 + plate + c_fb)
            v2[side] = final + values.residual_h2 * (v2[side] - final) + values.injection_h2[side] / c_h2
            across[side][k2] = final + values.residual_h2 * (across[side][k2] - final)
            f[side] = final + values.residual_fb * (f[side] - final)
            top[side][k2] = across[side][k2]
        level = v2[0] - v2[1] + values.comparator_offset
        y = level > 0
        bits.append(int(y))
        decisions.append(level)
        for side in range(2):
            c_h1, c_s, c_p = values.c_h1[side], values.c_s[side][k1], values.c_p[side][k1]
            final = (c_h1 * v1[side] + c_s * across[side][k1] + c_p * top[side][k1]) / (c_h1 + c_s + c_p)
            v1[side] = (final + values.residual_h1 * (v1[side] - final) + values.injection_h1[side] / c_h1
                        + values.leakage_h1[side] * leak_time / c_h1)
            across[side][k1] = final + values.residual_h1 * (across[side][k1] - final)
            top[side][k1] = across[side][k1]

            c_h2, c_h2z = values.c_h2[side], values.c_h2z[side]
            final = (c_h2 * v2[side] + c_h2z * vz[side]) / (c_h2 + c_h2z)
            v2[side] = (final + values.residual_h2z * (v2[side] - final)
                        + (values.injection_h2z[side] + values.leakage_h2[side] * leak_time) / c_h2)
            leak_z = values.leakage_h2z[side] * leak_time / c_h2z if c_h2z else 0.0
            vz[side] = final + values.residual_h2z * (vz[side] - final) + leak_z

            dac[side] = vr * side_sign[side] * (1.0 if y else -1.0)
            kick = values.injection_fb[side] / values.c_fb[side] if values.c_fb[side] else 0.0
            f[side] = -dac[side] + values.residual_fb * (f[side] + dac[side]) + kick

            # Float the top plate while the bottom plate moves to VIN, then drive it to VDAC in DACW
            vin = 0.5 * side_sign[side] * differential
            c_s, c_p = values.c_s[side][k0], values.c_p[side][k0]
            bottom, reference = -vin, -dac[side]
            summing = c_s * across[side][k0] + c_p * top[side][k0]
            floating = (summing + c_s * bottom) / (c_s + c_p)
            settled = reference + values.residual_sample * (floating - reference)
            charge = values.injection_sample[side] + (float(curve(vin)) if curve is not None else 0.0)
            across[side][k0] = settled - bottom + charge / c_s
            top[side][k0] = settled
    return bits, decisions
