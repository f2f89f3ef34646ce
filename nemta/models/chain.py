import dataclasses
import json

import numpy as np

from .devices import Laser, Mos, Resistor


class SolveError(RuntimeError):
    pass


# devices that set the levels and the replica loop; their operating point is kept per sizing
BIAS_DEVICES = ("MR", "MNB", "MPB", "MPLV", "MRT", "MRI", "MRC", "MPQT", "MPQ2", "MQA", "MQB", "MQLA", "MQLB", "MQ2")


@dataclasses.dataclass
class Options:
    """Switches of the INL breakdown: each one replaces a real part of the chain by an ideal one."""
    linear_drive: bool = False
    ideal_tails: bool = False
    fixed_output: bool = False


def newton(residual, guess, scale, limit=0.2, iterations=80, tolerance=1e-3, delta=1e-6):
    """Batched Newton over rows of unknowns; residual(x, strict) returns an array shaped like x, whose
    last axis holds the unknowns. The point and its moves for the Jacobian go through one call, as an
    extra leading axis."""
    x = np.array(guess, dtype=float)
    rows, count = x.shape
    for _ in range(iterations):
        moves = np.repeat(x[None], count + 1, axis=0)
        for column in range(count):
            moves[column + 1, :, column] += delta
        values = residual(moves, False) / scale
        value = values[0]
        if np.max(np.abs(value)) < tolerance:
            residual(x, True)
            return x
        jacobian = np.empty((rows, count, count))
        for column in range(count):
            jacobian[:, :, column] = (values[column + 1] - value) / delta
        try:
            step = np.linalg.solve(jacobian, -value[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise SolveError("the operating point has a singular Jacobian") from None
        largest = np.max(np.abs(step), axis=1, keepdims=True)
        x += step * np.minimum(1.0, limit / np.maximum(largest, 1e-30))
    raise SolveError(f"no operating point after {iterations} Newton steps "
                     f"(largest residual {np.max(np.abs(residual(x, False))):.3g} A)")


def bisect(function, low, high, steps=60, depth=6):
    """Root of a function that changes sign between low and high, by halving the bracket steps times;
    low and high may be arrays of brackets. The function takes its trial points along a last axis of
    its own. The midpoints that depth halvings can reach go through one call, each worked out from its
    bracket as a single halving would, so the root is the one of halving step by step."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    at_low, at_high = function(low[..., None])[..., 0], function(high[..., None])[..., 0]
    if np.any(at_low * at_high > 0):
        raise SolveError(f"no root between {np.min(low):g} and {np.max(high):g}")
    done = 0
    while done < steps:
        levels = min(depth, steps - done)
        lows, highs, points = low[..., None], high[..., None], []
        for _ in range(levels):
            middles = 0.5 * (lows + highs)
            points.append(middles)
            lows = np.stack([lows, middles], axis=-1).reshape(*middles.shape[:-1], -1)
            highs = np.stack([middles, highs], axis=-1).reshape(*middles.shape[:-1], -1)
        points = np.concatenate(points, axis=-1)
        values = function(points)
        # heap order: the halves of node j are nodes 2j + 1 (lower) and 2j + 2 (upper)
        node = np.zeros(low.shape, dtype=int)
        for _ in range(levels):
            middle = np.take_along_axis(points, node[..., None], axis=-1)[..., 0]
            at_middle = np.take_along_axis(values, node[..., None], axis=-1)[..., 0]
            upper = (at_middle > 0) == (at_low > 0)
            low, at_low, high = np.where(upper, middle, low), np.where(upper, at_middle, at_low), np.where(upper, high, middle)
            node = 2 * node + np.where(upper, 2, 1)
        done += levels
    return 0.5 * (low + high)


class Chain:
    """The transconductor's DC chain at one corner, solved from the device tables."""

    def __init__(self, kit, corner, sizing, spec, mismatch=None):
        self.kit, self.corner, self.sizing, self.spec = kit, corner, sizing, spec
        self.vdd = corner.vdd
        self.temp = corner.temp
        mismatch = mismatch or {}
        self.mos = {}
        for name, part in sizing["devices"].items():
            device = Mos(kit, part["device"], corner.name, part["w"], part["l"], name=name)
            device.offset, device.factor = mismatch.get(name, (0.0, 1.0))
            self.mos[name] = device
        self.res = {name: Resistor(kit, part["kind"], corner.name, length=part["length"], segments=part["segments"], name=name)
                    for name, part in sizing["resistors"].items()}
        self.laser = Laser(spec["laser"]["saturation_a"], spec["laser"]["emission"], spec["laser"]["series_ohm"])
        self.iref = spec["bias"]["iref_ua"] * 1e-6
        self._bias = None
        # the DC chain reads only the devices, the resistors and the specification
        self.key = (corner, json.dumps([sizing["devices"], sizing["resistors"], spec, sorted(mismatch.items())], sort_keys=True))

    def ohms(self, name):
        return self.res[name].ohms

    def current(self, name, vgs, vds, vsb, strict=True):
        device = self.mos[name]
        return device.factor * device.current(np.asarray(vgs) - device.offset, vds, vsb, strict)

    # bias chain, the levels and the replica

    def bias(self):
        if self._bias is not None:
            return self._bias
        self._bias = self.kit.memo.get("bias chain", self._bias_key(), self._solve_bias)
        return self._bias

    def _bias_key(self):
        parts = tuple((name, tuple(sorted(self.sizing["devices"][name].items())), self.mos[name].offset, self.mos[name].factor)
                      for name in BIAS_DEVICES if name in self.sizing["devices"])
        level = tuple(sorted(self.sizing["resistors"]["RLV"].items()))
        return (self.corner.name, self.vdd, self.temp, self.iref, parts, level)

    def _solve_bias(self):
        vdd = self.vdd
        gate = float(bisect(lambda v: self.current("MR", v, np.maximum(v, 0.1), 0.0) - self.iref, 0.3, 3.2))
        pgate = float(bisect(lambda p: self.current("MNB", gate, p, 0.0) - self.current("MPB", vdd - p, vdd - p, 0.0),
                             max(0.15, vdd - 3.25), vdd - 0.3))
        source_gate = vdd - pgate
        level_current = lambda v: self.current("MPLV", source_gate, vdd - v, 0.0)
        level = float(bisect(lambda v: v - level_current(v) * self.ohms("RLV"), max(0.1, vdd - 3.3), vdd - 0.1))
        replica_tail = float(self.current("MRT", gate, level, 0.0))
        # the replica's cascode follows its gate on VCO, which holds VDDO at DC, as M2's does
        drain = float(bisect(lambda v: self.current("MRC", vdd - v, vdd - v, v) - replica_tail, level + 0.05,
                             min(vdd - 0.4, 2.8)))
        replica = self.mos["MRI"]
        vcm = level + float(replica.gate_for(replica_tail / replica.factor, drain - level, level)) + replica.offset
        return dict(gate=gate, pgate=pgate, level=level, level_current=float(level_current(level)), replica_tail=replica_tail,
                    replica_drain=drain, vcm=vcm)

    def amplifier(self):
        """Bias with the nodes of the replica loop's amplifier at balance: pair tail QT, mirror diode
        QY, output QX, and the loop's offset."""
        bias = self.bias()
        if "qt" not in bias:
            bias.update(self._amplifier(self.vdd - bias["pgate"], bias["level"], bias["vcm"]))
        return bias

    def _amplifier(self, source_gate, level, vcm):
        vdd = self.vdd
        top, low = level + 1.0, 0.8
        for _ in range(6):
            tail = float(self.current("MPQT", source_gate, vdd - top, 0.0))
            low = float(self.mos["MQLB"].gate_for(tail / 2, low, 0.0))
            top = level + float(self.mos["MQB"].gate_for(tail / 2, max(top - low, 0.1), 0.0))
        second = float(self.current("MPQ2", source_gate, vdd - vcm, 0.0))
        out = float(self.mos["MQ2"].gate_for(second, vcm, 0.0))
        # the mirror output sits at QX, its diode at QY; the pair takes up the ratio by an input offset
        ratio = float(self.current("MQLA", low, out, 0.0) / self.current("MQLB", low, low, 0.0))
        pair = self.mos["MQB"]
        gm = float(pair.gm_id(top - level, top - low, 0.0)) * tail / 2
        error = tail * (ratio - 1) / (ratio + 1) / gm
        return dict(qt=top, qy=low, qx=out, amplifier_tail=tail, amplifier_second=second, level_error=error)

    # input stage with its common-mode loop

    def input_stage(self, vin):
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        return dict(self.kit.memo.get("input stage", (self.key, vin.tobytes()), lambda: self._input_stage(vin)))

    def _input_stage(self, vin):
        bias = self.bias()
        vdd, gate, common = self.vdd, bias["gate"], self.spec["transfer"]["input_common_mode_v"]
        inp, inn = common + vin / 2, common - vin / 2
        half = self.ohms("RDA"), self.ohms("RDB")
        degeneration = self.ohms("RE1")

        def residual(x, strict):
            sa, sb, da, db, ct, ca, cb = np.moveaxis(x, -1, 0)
            cm = (da * half[1] + db * half[0]) / (half[0] + half[1])
            ia = self.current("MA", inp - sa, da - sa, sa, strict)
            ib = self.current("MB", inn - sb, db - sb, sb, strict)
            ta = self.current("MT1A", gate, sa, 0.0, strict)
            tb = self.current("MT1B", gate, sb, 0.0, strict)
            la = self.current("MP1A", vdd - ca, vdd - da, 0.0, strict)
            lb = self.current("MP1B", vdd - ca, vdd - db, 0.0, strict)
            ica = self.current("MCA", bias["vcm"] - ct, ca - ct, ct, strict)
            icb = self.current("MCB", cm - ct, cb - ct, ct, strict)
            tail = self.current("MCT", gate, ct, 0.0, strict)
            pa = self.current("MPCA", vdd - ca, vdd - ca, 0.0, strict)
            pb = self.current("MPCB", vdd - cb, vdd - cb, 0.0, strict)
            across = (da - db) / (half[0] + half[1])
            return np.stack([ia - (sa - sb) / degeneration - ta, ib + (sa - sb) / degeneration - tb,
                             la - ia - across, lb - ib + across, ica + icb - tail, pa - ica, pb - icb], axis=-1)

        vcm = bias["vcm"]
        guess = np.column_stack([np.full_like(vin, 0.7), np.full_like(vin, 0.7), np.full_like(vin, vcm),
                                 np.full_like(vin, vcm), np.full_like(vin, vcm - 1.1), np.full_like(vin, vdd - 1.1),
                                 np.full_like(vin, vdd - 1.1)])
        x = newton(residual, guess, 1e-6)
        sa, sb, da, db, ct, ca, cb = x.T
        return dict(vin=vin, inp=inp, inn=inn, sa=sa, sb=sb, da=da, db=db, ct=ct, ca=ca, cb=cb,
                    cm=(da * half[1] + db * half[0]) / (half[0] + half[1]))

    # output stage into the laser

    def output_stage(self, gate_a, gate_b, dac, options=Options(), quiescent_out=None):
        """gate_a drives M2 (from DA) and gate_b drives M1 (from DB)."""
        gate_a, gate_b = np.broadcast_arrays(np.atleast_1d(np.asarray(gate_a, dtype=float)),
                                             np.atleast_1d(np.asarray(gate_b, dtype=float)))
        bias = self.bias()
        vdd, gate = self.vdd, bias["gate"]
        degeneration, dummy = self.ohms("RE2"), self.ohms("RDUM")
        if options.ideal_tails:
            fixed = float(self.current("MT2A", gate, bias["level"], 0.0)), float(self.current("MT2B", gate, bias["level"], 0.0))

        def residual(x, strict):
            s1, s2, m2d, out = np.moveaxis(x, -1, 0)
            i1 = self.current("M1", gate_b - s1, out - s1, s1, strict)
            i2 = self.current("M2", gate_a - s2, m2d - s2, s2, strict)
            if options.ideal_tails:
                ta, tb = fixed
            else:
                ta = self.current("MT2A", gate, s1, 0.0, strict)
                tb = self.current("MT2B", gate, s2, 0.0, strict)
            top = vdd - i2 * dummy
            ic = self.current("MC2", vdd - m2d, top - m2d, m2d, strict)
            if options.fixed_output:
                target = quiescent_out
            else:
                target = vdd - self.laser.drop(i1 + dac, self.temp)
            return np.stack([i1 - ta - (s1 - s2) / degeneration, i2 + (s1 - s2) / degeneration - tb, ic - i2,
                             (out - target) * 1e-3], axis=-1)

        level = bias["level"]
        guess = np.column_stack([np.full_like(gate_a, level), np.full_like(gate_a, level),
                                 np.full_like(gate_a, vdd - 1.2), np.full_like(gate_a, vdd - 1.1)])
        x = newton(residual, guess, 1e-6)
        s1, s2, m2d, out = x.T
        i1 = self.current("M1", gate_b - s1, out - s1, s1)
        i2 = self.current("M2", gate_a - s2, m2d - s2, s2)
        return dict(s1=s1, s2=s2, m2d=m2d, out=out, i1=i1, i2=i2, top=vdd - i2 * dummy)

    def transfer(self, vin, dac, options=Options()):
        """Node voltages and M1 current over the input voltages, with parts of the chain made ideal."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        key = (self.key, vin.tobytes(), float(dac), dataclasses.astuple(options))
        return dict(self.kit.memo.get("transfer", key, lambda: self._transfer(vin, dac, options)))

    def _transfer(self, vin, dac, options):
        stage = self.input_stage(vin)
        gate_a, gate_b = stage["da"], stage["db"]
        if options.linear_drive:
            gate_a = np.polyval(np.polyfit(stage["vin"], gate_a, 1), stage["vin"])
            gate_b = np.polyval(np.polyfit(stage["vin"], gate_b, 1), stage["vin"])
        quiescent = None
        if options.fixed_output:
            middle = self.output_stage(np.mean(gate_a), np.mean(gate_b), dac)
            quiescent = float(middle["out"][0])
        result = dict(stage)
        result.update(self.output_stage(gate_a, gate_b, dac, options, quiescent))
        return result

