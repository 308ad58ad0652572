#!/usr/bin/env python3
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from model import regulator  # noqa: E402
from model.measure import (MeasureError, amplitude_spectrum, output_spectrum, rejection_db,  # noqa: E402
                           tones, triangle_ripple)
from model.command import Command  # noqa: E402
from model.raw import RawError, read_raw  # noqa: E402

LOAD = 32e-3
CAPACITANCE = 1e-6
ESRS = {"esr_low": 0.005, "esr_high": 0.05}
AC = "ac dec 20 10 1G"
NOISE_BAND = (10.0, 100e3)
RIPPLE = {"f0": 2e6, "peak_to_peak": 20e-3}
BENCH = Command("model")
fail, env, simulate = BENCH.fail, BENCH.env, BENCH.simulate
OP_NODES = ["v(VOUT)", "v(VIN)", "v(xdut.vea)", "v(xdut.vg)", "v(xdut.fb)", "v(xdut.ss)",
            "v(xdut.release)", "v(xdut.start)", "v(xdut.bgood)", "v(xdut.xss.charged)"]


def band(freq):
    """The noise band, its ends snapped onto the grid where ngspice's log steps round them."""
    low, high = NOISE_BAND
    if abs(freq[0] / low - 1) < 1e-9:
        low = freq[0]
    if abs(freq[-1] / high - 1) < 1e-9:
        high = freq[-1]
    return low, high


def vector(folder, name, vector_name):
    try:
        plots = read_raw(os.path.join(folder, f"{name}.raw"))
    except RawError as e:
        fail(str(e))
    plot = plots[-1]
    return np.real(plot.scale), plot[vector_name]


def regulator_deck(header, netlist, vdd):
    return "\n".join([
        "Shrivo model bench: the regulator on transistors",
        f".include {header}", f".include {netlist}", f".include {ROOT}/cells/shrivo_ldo.spice",
        "xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 shrivo_ldo",
        f"vvin VIN 0 dc {vdd} ac 1", "ven EN VIN dc 0", "vref VREF 0 dc 1.2",
        "vtr0 TRIM0 0 dc 0", "vtr1 TRIM1 0 dc 0", "vtr2 TRIM2 0 dc 0", "vtr3 TRIM3 VIN dc 0",
        f"iload VOUT 0 dc {LOAD:g}", f"cout VOUT vesr {CAPACITANCE:g}", f"resr vesr 0 {ESRS['esr_low']}",
        ".nodeset v(xdut.xbias.pg)={vdd} v(xdut.xbias.ng)=0".format(vdd=vdd),
        "* the start latch in its set state: .op can otherwise land on its metastable balance",
        f".nodeset v(xdut.xss.charged)={vdd} v(xdut.xss.chargedb)=0",
        "* and with start held low by its keeper, the state of regulation",
        f".nodeset v(xdut.start)=0 v(xdut.xss.keep)={vdd}",
        "* a 1 TOhm shunt on every node, as in the regulator's decks",
        ".option rshunt=1e12",
        ".control", "set num_threads=1",
        # a failed operating point falls back on a transient one, by default 10 us long, which
        # ends mid-start: 300 us reaches the state that a start from the rails settles in
        "optran 1 1 1 100n 300u 0", "op",
        "if v(xdut.xss.charged) < v(VIN) - 0.5", "optran 0 0 0 100n 300u 0", "op", "end",
        f"write regulator_op.raw {' '.join(OP_NODES)}",
        AC, "write regulator_esr_low.raw v(VIN) v(VOUT) v(xdut.vea) v(xdut.vg) v(xdut.fb)",
        f"alter resr = {ESRS['esr_high']}",
        AC, "write regulator_esr_high.raw v(VIN) v(VOUT) v(xdut.vea) v(xdut.vg) v(xdut.fb)",
        "alter @vvin[acmag] = 0", "alter @vref[acmag] = 1",
        f"noise v(VOUT) vref dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot previous", "write regulator_noise.raw onoise_spectrum",
        ".endc", ".end", ""])


def operating_point(op):
    return dict(zip(["vout", "vin", "vea", "vg", "fb", "ss", "release", "start"], op[:8]))


def amplifier(v, vdd):
    return [
        "* amplifier: vea held, fb and VIN driven; its own bias, spare bias outputs on VIN",
        f"va_vin a_vin 0 dc {vdd} ac 0",
        "xa_bias a_vin 0 a_vin a_bgood a_ib a_vin a_vin a_vin shrivo_bias",
        "xa_ea a_vin 0 a_bgood a_ib a_ref a_ss a_fb a_vea shrivo_ea",
        "va_ref a_ref 0 dc 1.2", f"va_ss a_ss 0 dc {v['ss']:.6f}",
        f"va_fb a_fb 0 dc {v['fb']:.6f} ac 0", f"va_vea a_vea 0 dc {v['vea']:.6f} ac 0"]


def divider(v, vdd):
    bits = [f"bd{i} d_t{i} 0 v = v(d_vin) * (floor(v(d_code) / {2 ** i} + 0.01) - "
            f"2 * floor(v(d_code) / {2 ** (i + 1)} + 0.01))" for i in range(4)]
    return [
        "* divider at code 8 and swept over the codes; the top cell's 0.05 pF fb wire estimate",
        f"vd_vin d_vin 0 dc {vdd} ac 0", f"vd_vout d_vout 0 dc {v['vout']:.6f} ac 0",
        f"vd_start d_start 0 dc {v['start']:.6f}", "vd_code d_code 0 dc 8", *bits,
        "id_fb 0 d_fb dc 0 ac 0",
        "xd_fb d_vin 0 d_vout d_start d_t0 d_t1 d_t2 d_t3 d_fb shrivo_fb",
        "cd_fb d_fb 0 0.05p"]


def blocks_deck(header, netlist, vdd, op):
    v = operating_point(op)
    return "\n".join([
        "Shrivo model bench: the blocks at the regulator's operating point",
        f".include {header}", f".include {netlist}",
        *amplifier(v, vdd),
        "* amplifier noise: a noiseless 1 kOhm to vea keeps the output at its operating point",
        f"vn_vin n_vin 0 dc {vdd}",
        "xn_bias n_vin 0 n_vin n_bgood n_ib n_vin n_vin n_vin shrivo_bias",
        "xn_ea n_vin 0 n_bgood n_ib n_ref n_ss n_fb n_vea shrivo_ea",
        "vn_ref n_ref 0 dc 1.2", f"vn_ss n_ss 0 dc {v['ss']:.6f}", f"vn_fb n_fb 0 dc {v['fb']:.6f} ac 0",
        f"rn_load n_vea n_hold 1k noisy=0", f"vn_hold n_hold 0 dc {v['vea']:.6f}",
        "* tracking branch: vea and VIN driven; M_z's gates (vg) ride on VIN, as vg carries its ripple",
        f"vt_vin t_vin 0 dc {vdd} ac 0", f"vt_vea t_vea 0 dc {v['vea']:.6f} ac 0",
        f"vt_vg t_vg t_vin dc {v['vg'] - vdd:.6f}", f"vt_release t_release 0 dc {v['release']:.6f}",
        "xt_track t_vin t_vg t_vea t_release shrivo_track",
        "* follower into the pass gate, VOUT held; the top cell's 0.1 pF vg wire estimate",
        f"vf_vin f_vin 0 dc {vdd} ac 0",
        "xf_bias f_vin 0 f_vin f_bgood f_vin f_ib f_vin f_vin shrivo_bias",
        "xf_buf f_vin 0 f_bgood f_ib f_vea f_vg shrivo_buf",
        "xf_pass f_vin f_vg f_vout f_vout shrivo_pass",
        f"vf_vea f_vea 0 dc {v['vea']:.6f} ac 0", f"vf_vout f_vout 0 dc {v['vout']:.6f}",
        "cf_vg f_vg 0 0.1p",
        "* pass device: vg, VOUT and VIN driven in turn",
        f"vp_vin p_vin 0 dc {vdd} ac 0", f"vp_vg p_vg 0 dc {v['vg']:.6f} ac 0",
        f"vp_vout p_vout 0 dc {v['vout']:.6f} ac 0",
        "* the replica's drain held at VOUT by a source of its own, out of the pass device's current",
        f"vp_rd p_rd 0 dc {v['vout']:.6f}",
        "xp_pass p_vin p_vg p_vout p_rd shrivo_pass",
        "* soft-start: vea and VIN driven, fb held, ss and the flags free in their regulating state",
        f"vs_vin s_vin 0 dc {vdd} ac 0",
        "xs_bias s_vin 0 s_vin s_bgood s_vin s_vin s_vin s_ib shrivo_bias",
        "xs_ss s_vin 0 s_bgood s_ib s_ref s_fb s_vea s_ss s_release s_start s_rampgate s_ramp shrivo_ss",
        "vs_ref s_ref 0 dc 1.2", f"vs_fb s_fb 0 dc {v['fb']:.6f}",
        f"vs_vea s_vea 0 dc {v['vea']:.6f} ac 0",
        f".nodeset v(xs_ss.charged)={vdd} v(xs_ss.chargedb)=0 v(xs_ss.keep)={vdd} v(s_start)=0",
        *divider(v, vdd),
        ".control", "set num_threads=1",
        "op",
        "write blocks_op.raw v(a_bgood) v(n_bgood) v(f_bgood) i(vf_vout)",
        *excite("amplifier_fb", "va_fb", "i(va_vea) i(va_fb)"),
        *excite("amplifier_vin", "va_vin", "i(va_vea) i(va_fb)"),
        *excite("amplifier_vea", "va_vea", "i(va_vea)"),
        *excite("soft_start_vea", "vs_vea", "i(vs_vea)"),
        *excite("soft_start_vin", "vs_vin", "i(vs_vea)"),
        *excite("track_vea", "vt_vea", "i(vt_vea)"),
        *excite("track_vin", "vt_vin", "i(vt_vea)"),
        *excite("follower_vea", "vf_vea", "v(f_vg) i(vf_vea)"),
        *excite("follower_vin", "vf_vin", "v(f_vg)"),
        *excite("pass_vg", "vp_vg", "i(vp_vout)"),
        *excite("pass_vout", "vp_vout", "i(vp_vout)"),
        *excite("pass_vin", "vp_vin", "i(vp_vout)"),
        *excite("divider", "vd_vout", "v(d_fb) i(vd_vout)"),
        *excite("divider_vin", "vd_vin", "v(d_fb)"),
        *excite("divider_output", "id_fb", "v(d_fb)"),
        f"noise v(n_vea) vn_fb dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot previous", "write amplifier_noise.raw inoise_spectrum",
        f"noise v(d_fb) vd_vout dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot previous", "write divider_noise.raw onoise_spectrum",
        ".endc", ".end", ""])


def sweeps_deck(header, netlist, vdd, op):
    # the .dc sweeps in a deck of their own: ngspice's HSPICE mode solves every point from the
    # rails, so each point costs a solve of the whole deck
    v = operating_point(op)
    return "\n".join([
        "Shrivo model bench: the amplifier's offset and the divider's codes",
        f".include {header}", f".include {netlist}",
        *amplifier(v, vdd),
        *divider(v, vdd),
        ".control", "set num_threads=1",
        "* 0.5 mV steps: interpolating the zero between two points errs by well under a microvolt",
        f"dc va_fb {v['fb'] - 4e-3:.6f} {v['fb'] + 4e-3:.6f} 0.5m",
        "write amplifier_offset.raw i(va_vea)",
        "dc vd_code 0 15 1",
        "write divider_codes.raw v(d_fb) v(d_vout)",
        ".endc", ".end", ""])


def excite(name, source, vectors):
    return [f"alter @{source}[acmag] = 1", AC, f"write {name}.raw {vectors}",
            f"alter @{source}[acmag] = 0"]


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    folder = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))

    simulate(folder, "regulator", regulator_deck(header, netlist, vdd))
    op = [float(np.real(vector(folder, "regulator_op", n)[1][0])) for n in OP_NODES]
    vout, vin, bgood, charged = op[0], op[1], op[8], op[9]
    if abs(vout - 1.8) > 0.027 or bgood < vin - 0.3 or charged < vin - 0.5:
        fail(f"the regulator does not regulate at 32 mA: VOUT {vout:.4f} V, bgood {bgood:.3f} V, "
             f"start latch {charged:.3f} V")
    print("op_ok = 1")

    simulate(folder, "blocks", blocks_deck(header, netlist, vdd, op))
    simulate(folder, "sweeps", sweeps_deck(header, netlist, vdd, op))
    bgood = [float(np.real(vector(folder, "blocks_op", n)[1][0])) for n in ("v(a_bgood)", "v(n_bgood)", "v(f_bgood)")]
    if min(bgood) < vdd - 0.3:
        fail(f"a block's bias did not start: bgood {bgood}")
    follower_current = float(np.real(vector(folder, "blocks_op", "i(vf_vout)")[1][0]))
    if abs(follower_current - LOAD) > 0.1 * LOAD:
        fail(f"the follower block's pass current is {follower_current * 1e3:.2f} mA, not ~32 mA")

    def response(name, vector_name, excitation_sign=1):
        return vector(folder, name, vector_name)[1] * excitation_sign

    freq, _ = vector(folder, "amplifier_fb", "i(va_vea)")
    # ngspice's source current flows from the circuit into the source's + node: for a source that
    # holds a node, it is the current the block drives into that node
    b = regulator.Blocks(
        freq=freq,
        amplifier_gm=response("amplifier_fb", "i(va_vea)"),
        amplifier_supply=response("amplifier_vin", "i(va_vea)"),
        amplifier_output=-response("amplifier_vea", "i(va_vea)"),
        amplifier_input=-response("amplifier_fb", "i(va_fb)"),
        amplifier_input_supply=response("amplifier_vin", "i(va_fb)"),
        track=-response("track_vea", "i(vt_vea)"),
        soft_start=-response("soft_start_vea", "i(vs_vea)"),
        soft_start_supply=response("soft_start_vin", "i(vs_vea)"),
        track_supply=response("track_vin", "i(vt_vea)"),
        follower_input=-response("follower_vea", "i(vf_vea)"),
        follower=response("follower_vea", "v(f_vg)"),
        follower_supply=response("follower_vin", "v(f_vg)"),
        pass_gm=-response("pass_vg", "i(vp_vout)"),
        pass_gds=-response("pass_vout", "i(vp_vout)"),
        pass_supply=response("pass_vin", "i(vp_vout)"),
        divider=response("divider", "v(d_fb)"),
        divider_supply=response("divider_vin", "v(d_fb)"),
        divider_output=response("divider_output", "v(d_fb)"),
        divider_load=-response("divider", "i(vd_vout)"))

    # rejection: model against transistors at both ends of the ESR
    errors, psr_2m = [], {}
    for key, esr in ESRS.items():
        f_t, vin_t = vector(folder, f"regulator_{key}", "v(VIN)")
        vout_t = vector(folder, f"regulator_{key}", "v(VOUT)")[1]
        if not np.allclose(f_t, freq):
            fail("the regulator's and the blocks' frequencies differ")
        transfer_t = vout_t / vin_t
        transfer_m = regulator.supply_transfer(b, CAPACITANCE, esr)
        try:
            psr_t = {f: rejection_db(freq, transfer_t, f) for f in (10e3, 2e6)}
            psr_m = {f: rejection_db(freq, transfer_m, f) for f in (10e3, 2e6)}
        except MeasureError as e:
            fail(f"{key}: {e}")
        errors.append(abs(psr_m[10e3] - psr_t[10e3]))
        psr_2m[key] = (psr_m[2e6], psr_t[2e6])
        print(f"psr_10k_model_db_{key} = {psr_m[10e3]:.2f}")
        print(f"psr_10k_db_{key} = {psr_t[10e3]:.2f}")
        print(f"psr_2m_model_db_{key} = {psr_m[2e6]:.2f}")
        print(f"psr_2m_db_{key} = {psr_t[2e6]:.2f}")
        np.savetxt(os.path.join(folder, f"model_transfer_{key}.txt"),
                   np.column_stack([freq, transfer_m.real, transfer_m.imag, transfer_t.real, transfer_t.imag]),
                   header="freq_hz model_re model_im transistors_re transistors_im")
    print(f"psr_10k_error_db = {max(errors):.3f}")
    print(f"psr_2m_error_db = {max(abs(m - t) for m, t in psr_2m.values()):.3f}")

    # the loop's own figures at 10 kHz and 2 MHz, 50 mOhm
    loop = regulator.loop_gain(b, CAPACITANCE, ESRS["esr_high"])
    share = regulator.ripple_share(b)
    print(f"loop_10k_db = {regulator.interpolate_db(freq, loop, 10e3):.2f}")
    print(f"ripple_share_10k = {np.interp(4, np.log10(freq), np.abs(share)):.4f}")
    print(f"ripple_share_2m = {np.interp(np.log10(2e6), np.log10(freq), np.abs(share)):.4f}")

    # noise: the amplifier's input noise and the divider's, shaped by the loop (50 mOhm)
    f_n, amplifier_density = vector(folder, "amplifier_noise", "inoise_spectrum")
    divider_density = vector(folder, "divider_noise", "onoise_spectrum")[1]
    f_r, regulator_density = vector(folder, "regulator_noise", "onoise_spectrum")
    index = np.searchsorted(freq, f_n * (1 - 1e-9))
    if index.max() >= freq.size or not np.allclose(freq[index], f_n, rtol=1e-6):
        fail("the noise frequencies are not those of the ac runs")
    b_noise = regulator.Blocks(**{k: (getattr(b, k)[index] if k != "freq" else f_n)
                                  for k in b.__dataclass_fields__})
    density = regulator.output_noise_density(b_noise, CAPACITANCE, ESRS["esr_high"],
                                             np.real(amplifier_density), np.real(divider_density))
    try:
        print(f"noise_model_uvrms = {regulator.output_noise_rms(f_n, density, *band(f_n)) * 1e6:.2f}")
        print(f"noise_uvrms = {regulator.output_noise_rms(f_r, np.real(regulator_density), *band(f_r)) * 1e6:.2f}")
    except MeasureError as e:
        fail(f"noise: {e}")

    # offset and trim: VOUT = (VREF + V_os) / beta(code)
    fb, current = vector(folder, "amplifier_offset", "i(va_vea)")
    code, fb_codes = vector(folder, "divider_codes", "v(d_fb)")
    vout_codes = vector(folder, "divider_codes", "v(d_vout)")[1]
    if not np.allclose(code, np.arange(16)):
        fail(f"the divider's sweep holds codes {code}, 0-15 expected")
    ratios = np.real(fb_codes / vout_codes)
    try:
        offset = regulator.offset_from_sweep(fb, np.real(current), 1.2)
        trim = regulator.trim(1.2, offset, ratios)
    except MeasureError as e:
        fail(str(e))
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"vout_code8_v = {vout:.5f}")
    print(f"model_vout_code8_v = {regulator.output_voltage(1.2, offset, ratios[8]):.5f}")
    for key in ("code", "error_pct", "untrimmed_error_pct", "span_pct", "step_pct", "step_min_pct"):
        print(f"trim_{key} = {trim[key]:.4f}" if key != "code" else f"trim_code = {trim[key]}")

    # the buck's ripple through the model, a short record: 20 periods of a 2 MHz triangle
    t, ripple = triangle_ripple(RIPPLE["f0"], RIPPLE["peak_to_peak"], vdd, 200e6, 20 / RIPPLE["f0"])
    transfer_m = regulator.supply_transfer(b, CAPACITANCE, ESRS["esr_high"])
    try:
        f_out, amplitude = output_spectrum(t, ripple, freq, transfer_m)
        out = tones(f_out, amplitude, RIPPLE["f0"], 5)
        f_in, amplitude_in = amplitude_spectrum(t, ripple)
        into = tones(f_in, amplitude_in, RIPPLE["f0"], 1)
    except MeasureError as e:
        fail(f"ripple: {e}")
    print(f"ripple_2m_in_mv = {into[0] * 1e3:.3f}")
    print(f"ripple_2m_out_uv = {out[0] * 1e6:.3f}")
    print(f"ripple_6m_out_uv = {out[2] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
