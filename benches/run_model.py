"""The model bench: fits the real-number model to block runs of the transistors at one corner and compares
the two; with --ripple, the chop ripple of one mismatch sample, the model's offset fitted to that sample.

Transistor runs, each in its own folder under $SIGNOFF_DIR:

  divider          the divider alone, DC, every code of both ranges      beta64_k, beta8_k
  open64, open8    held in phase A, operating point and open-loop AC     a0, fp, r64, r8
  noise            .noise held in phase A at gain 64                     en_white, f_corner, flicker_slope
  held64_a, _b     held in phase A and in phase B, gain 64               vos, gm1 (a probe current at f1 and f2)
  rrl              the loop alone, f1 and f2 held at held64_a's level,   rrl_k, rrl_edge0, rrl_op, rrl_reach,
                   known edges at its sense inputs                       rrl_knee, rrl_tau, rrl_slew
  chopped64, 8     chopped, a 2 mV bridge step, one range a deck         vres64, vres8, kicks (period before the step),
                                                                         rrl_pedestal, rrl_overshoot, rrl_droop (the
                                                                         loop's hold in chopped64)
  held_codes       held in phase A, every code, both ranges (trim deck)  nothing: compared

Each held run starts from nodesets for every node of its circuit (Bench.settle). What is compared:

  gain at the committed codes    chopped, chop-period averages before and after the step
  gain at codes 0, 16 and 31     held in phase A, DC, against the model held in phase A: the divider
                                 table in place at both ends of each range
  settling                       the chopped step with the ripple of the period before taken off
  ripple (--ripple)              chopped, one mismatch sample, the model's offset from that sample's held runs

Then 10 s of seeded model noise at gain 64 give the 0.1 to 10 Hz noise.
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402
from command_bench import report, side_by_side  # noqa: E402

NOISE_SECONDS = 10.0      # the record of the 0.1 to 10 Hz noise
NOISE_SKIP = 2            # windows of 40 chop periods left out at the start
NOISE_SEED = 1
WINDOW = 40 * 32 / 1.2288e6
HELD_CODES = (0, 16, 31)
STEP_TICK_NS = 1          # the model's tick in its step run
CHOP_PERIOD = 32 / 1.2288e6
RRL_FIRST = 2e-6          # the block run's first period, as its deck has it
FOLDING = ("xamp.xdut.xamplifier.f1", "xamp.xdut.xamplifier.f2")
LOOP_SHARE = (0.0, 2.0)   # q at gain 64 for a loop that converges
RRL_PARAMETERS = ("rrl_k", "rrl_edge0", "rrl_op", "rrl_reach", "rrl_knee", "rrl_tau", "rrl_slew")   # from the block
RANGE_BITS = {"64": 1, "8": 0}
SOURCES = [ROOT / "benches" / "model_bench.sv", ROOT / "model" / "violet_chop_model.sv",
           ROOT / "rtl" / "chop_sequencer.sv"]


def run_logged(command, folder, log_name):
    """Runs a tool in folder, its output in log_name; fails on a non-zero exit or an error line."""
    with open(folder / log_name, "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / log_name).read_text(errors="replace")
    failed = [line.strip() for line in text.splitlines()
              if line.startswith(("ERROR", "FATAL")) or "error:" in line or "sorry:" in line]
    if done.returncode or failed:
        reason = failed[0] if failed else f"{command[0]} exited with {done.returncode}"
        raise measure.MeasureError(f"{folder / log_name}: {reason}")


# TRANSISTOR RUNS

def open_loop(bench, name):
    parameters = [f".param range_bit = {RANGE_BITS[name]}"]
    settled = bench.settle(f"open{name}", "model_open_loop.sp", parameters)
    run = bench.simulate(f"open{name}", "model_open_loop.sp", [*parameters, *settled])
    figures = model.open_loop(run)
    figures["vos_a"] = model.first_stage_offset(run / "held_op.txt", figures["gain_held"])
    return figures


def held_phases(bench, name):
    """Outputs held without signal in phase A and in phase B, the gain and gm1 of each phase, and the
    folding nodes' level in phase A."""
    held = {}
    for phase in ("a", "b"):
        parameters = [f".param range_bit = {RANGE_BITS[name]}", f".param phase_b = {int(phase == 'b')}"]
        settled = bench.settle(f"held{name}_{phase}", "model_held.sp", parameters)
        run = bench.simulate(f"held{name}_{phase}", "model_held.sp", [*parameters, *settled])
        held[f"phase_{phase}"], held[f"gain_{phase}"] = model.held_output(run)
        held[f"gm1_{phase}"] = model.correction_gm(run, held[f"gain_{phase}"])
    nodes = measure.settings(bench.folder / f"held{name}_a" / "settled_op.txt")
    held["folding"] = (nodes[FOLDING[0]] + nodes[FOLDING[1]]) / 2
    return held


def rrl_block(bench, folding):
    """The loop's fit from a run of rrl alone, its folding nodes held at folding V."""
    edges = model.rrl_edges()
    drive = model.rrl_drive(edges, RRL_FIRST, CHOP_PERIOD)
    points = [f"{time:.10g} {level:.10g}" for time, level in drive]
    source = ["vdrive drive 0 pwl(" + " ".join(points[:4])]
    source += ["+ " + " ".join(points[k:k + 4]) for k in range(4, len(points), 4)]
    source[-1] += ")"
    parameters = [f".param folding = {folding:.6g}", f".param periods = {len(edges)}", *source]
    run = bench.simulate("rrl", "model_rrl.sp", parameters)
    given = measure.settings(run / "settings.txt")
    if abs(given["first"] - RRL_FIRST) > 1e-12 or abs(given["period"] / CHOP_PERIOD - 1) > 1e-9:
        raise measure.MeasureError(f"{run / 'settings.txt'}: the deck's timing is not the drive's")
    return model.rrl_fit(run / "rrl.txt", RRL_FIRST, CHOP_PERIOD)


def held_and_rrl(bench):
    held = held_phases(bench, "64")
    return held, rrl_block(bench, held["folding"])


def chopped(bench, name):
    return model.chopped_wave(bench.simulate(f"chopped{name}", "model_chopped.sp",
                                             [f".param range_bit = {RANGE_BITS[name]}"]))


def held_codes(bench):
    settled = bench.settle("held_codes", "trim_held.sp")
    gains, _ = trim.held_sweep(bench.simulate("held_codes", "trim_held.sp", settled) / "held.txt")
    return gains


def noise_chain(bench, codes):
    """The divider, the gain-64 open loop and the noise fit, then the model's noise run on them."""
    betas = model.divider_betas(bench.simulate("divider", "model_divider.sp") / "divider.txt")
    open64 = open_loop(bench, "64")
    settled = bench.settle("noise", "model_noise.sp")
    spectrum = bench.simulate("noise", "model_noise.sp", settled) / "noise_spectrum.txt"
    en_white, f_corner, slope = model.noise_fit(spectrum)
    parameters = {"a0": open64["a0"], "fp": open64["fp_hz"], "r64": open64["ratio"],
                  "en_white": en_white, "f_corner": f_corner, "flicker_slope": slope}
    for code in range(model.CODES):
        parameters[f"beta64_{code}"] = betas["64"][code]

    # The offsets and kicks repeat every chop period, so they add only a
    # constant to the 40-period window averages, which the band-pass removes.
    # They are left at zero here, so that this run need not wait for the
    # chopped and held runs. The ripple-reduction loop runs with its defaults
    # for the same reason: its correction is constant over each chop period,
    # so it moves the ripple and not the averages.
    quiet = {"vos": 0.0, "vres64": 0.0, "kick_off64": 0.0, "kick_on64": 0.0}
    run = model_run(bench, "noise", {**parameters, **quiet}, codes,
                    seconds=NOISE_SECONDS + NOISE_SKIP * WINDOW, step_ns=0, seed=NOISE_SEED)
    if abs(measure.settings(run / "settings.txt")["window"] / WINDOW - 1) > 1e-9:
        raise measure.MeasureError(f"{run / 'settings.txt'}: the windows are not 40 chop periods")
    return betas, open64, (en_white, f_corner, slope), run


# MODEL RUNS

def plusargs(parameters, codes, **more):
    words = [f"+{name}={value:.12g}" for name, value in parameters.items()]
    words += [f"+code64={codes['64']}", f"+code8={codes['8']}"]
    words += [f"+{name}={value}" for name, value in more.items()]
    return words


def model_run(bench, top, parameters, codes, **more):
    """Compiles and runs one top of benches/model_bench.sv in its own folder, which it returns."""
    run = bench.folder / f"model_{top}"
    run.mkdir(exist_ok=True)
    run_logged(["iverilog", "-g2012", "-s", f"model_{top}", "-o", "bench.vvp",
                *map(str, SOURCES)], run, "iverilog.log")
    arguments = plusargs(parameters, codes, **more)
    (run / "plusargs.txt").write_text("\n".join(arguments) + "\n")
    run_logged(["vvp", "-n", "bench.vvp", *arguments], run, "vvp.log")
    return run


# MODEL BENCH

def compare(bench):
    codes = trim.committed_codes(ROOT / "benches" / "fixture.inc")
    chain, *runs = side_by_side([
        lambda: noise_chain(bench, codes),
        lambda: chopped(bench, "64"),
        lambda: chopped(bench, "8"),
        lambda: (open_loop(bench, "8"), held_and_rrl(bench), held_codes(bench)),
    ])
    betas, open64, (en_white, f_corner, slope), noise_run = chain
    transistors = dict(zip(model.RANGES, runs[:2]))
    open8, (held64, loop), transistors_held = runs[2]
    held = {"64": open64, "8": open8}
    vos, static_offset = model.chop_offsets(held64["phase_a"], held64["phase_b"], held64["gain_a"])

    parameters = {"a0": open64["a0"], "fp": open64["fp_hz"], "speed64": model.speed(open64), "r64": open64["ratio"],
                  "r8": open8["ratio"], "vos": vos, "en_white": en_white, "f_corner": f_corner, "flicker_slope": slope,
                  "gm1": held64["gm1_a"]}
    parameters.update({name: value for name, value in loop.items() if name in RRL_PARAMETERS})
    # The hold opens while the input chopper switches, so its step, overshoot
    # and droop are taken in place, from the chopped gain-64 run.
    parameters["rrl_pedestal"], parameters["rrl_overshoot"], parameters["rrl_droop"] = model.hold_in_place(
        bench.folder / "chopped64", transistors["64"][1], 1e-6 * loop["rrl_gm3_us"], loop["rrl_overshoot"])
    share = model.loop_share(open64["gain_held"], loop["rrl_k"], held64["gm1_a"])
    if not LOOP_SHARE[0] < share < LOOP_SHARE[1]:
        raise measure.MeasureError(f"the fitted loop removes {share:.3g} of the ripple a sample, which does not "
                                   f"converge (K {loop['rrl_k']:.3g} A/V, gm1 {held64['gm1_a']:.3g} S)")
    figures = {}
    for name, (table, given) in transistors.items():
        time, wave, steering = table["time"], table["out"], table["steering"]
        gain = model.step_gain(time, wave, given)
        parameters[f"vres{name}"] = model.chop_offset(time, wave, given, gain)
        # At gain 64 the closed loop is one pole, about ten times slower than
        # the kick, so the approach to the next phase's level is taken off
        # first. At gain 8 it is second order and about as fast as the kick,
        # where a first-order approach is no fit, so the plain peak stands.
        tau = 0.0
        if name == "64":
            tau = model.closed_loop_tau(held[name], betas[name][codes[name]], parameters["speed64"])
        kick_off, kick_on = model.kicks(time, wave, steering, *model.kick_window(given), tau=tau)
        parameters[f"kick_off{name}"], parameters[f"kick_on{name}"] = kick_off, kick_on
        figures[f"gain{name}_transistors"] = gain
        figures[f"ripple{name}_transistors_mvpp"] = 1e3 * model.ripple(time, wave, given)
        figures[f"square{name}_transistors_mvpp"] = 1e3 * model.square_wave(time, wave, steering,
                                                                            *model.chopping_window(given))
        figures[f"settle{name}_transistors_us"] = 1e6 * model.settle_time(time, wave, given)
        for period, edge in enumerate(model.sensed_edges(time, wave, given)):
            figures[f"edge{name}_period{period}_transistors_mv"] = 1e3 * edge
    for name in model.RANGES:
        for code in range(model.CODES):
            parameters[f"beta{name}_{code}"] = betas[name][code]

    # The output is sampled 2048 times a chop period and is as old as the
    # model's last tick. At the default 20 ns tick the age of a sample differed
    # from that of the sample a period before, which left 30 uV spikes at the
    # kicks at gain 8 after the ripple was taken off.
    step_table, step_given = model.chopped_wave(model_run(bench, "step", parameters, codes, noise=0,
                                                          step_ns=STEP_TICK_NS))
    model_held = model.model_held_gains(model_run(bench, "held", parameters, codes, noise=0) / "held.txt")
    results = {}
    for name in model.RANGES:
        time, wave = step_table["time"], step_table[f"out{name}"]
        gain = model.step_gain(time, wave, step_given)
        figures[f"gain{name}_model"] = gain
        figures[f"ripple{name}_model_mvpp"] = 1e3 * model.ripple(time, wave, step_given)
        figures[f"offset{name}_model_uv"] = 1e6 * model.chop_offset(time, wave, step_given, gain)
        figures[f"settle{name}_model_us"] = 1e6 * model.settle_time(time, wave, step_given)
        for period, edge in enumerate(model.sensed_edges(time, wave, step_given)):
            figures[f"edge{name}_period{period}_model_mv"] = 1e3 * edge
        results[f"gain{name}_diff_pct"] = model.diff_pct(gain, figures[f"gain{name}_transistors"])
        results[f"settle{name}_diff_us"] = figures[f"settle{name}_model_us"] - figures[f"settle{name}_transistors_us"]
        for code in HELD_CODES:
            results[f"held{name}_code{code}_diff_pct"] = model.diff_pct(model_held[code][name],
                                                                       transistors_held[name][code])

    noise_pp, noise_rms = model.lf_noise(noise_run / "noise.txt", WINDOW, figures["gain64_model"], NOISE_SECONDS,
                                         skip=NOISE_SKIP)
    results["lf_noise_uvpp"] = 1e6 * noise_pp
    results["lf_noise_nvrms"] = 1e9 * noise_rms
    results["lf_noise_seed"] = NOISE_SEED
    results["lf_noise_record_s"] = NOISE_SECONDS
    results.update(figures)
    for name in model.RANGES:
        results[f"a0_{name}_db"] = measure.decibels(held[name]["a0"])
        results[f"fp_{name}_hz"] = held[name]["fp_hz"]
        results[f"gbw_{name}_mhz"] = held[name]["gbw_hz"] / 1e6
        results[f"bandwidth{name}_khz"] = held[name]["bandwidth_hz"] / 1e3
        # the divider ratio in place, against the divider run at the same code
        results[f"beta{name}_insitu_pct"] = model.diff_pct(held[name]["beta_insitu"], betas[name][codes[name]])
        results[f"gain{name}_held"] = held[name]["gain_held"]
        results[f"divider{name}_step_spread_pct"] = 100 * model.step_spread(betas[name])
        results[f"offset{name}_transistors_uv"] = 1e6 * parameters[f"vres{name}"]
    results["vos_uv"] = 1e6 * vos
    results["vos_phase_a_uv"] = 1e6 * open64["vos_a"]
    results["static_offset_uv"] = 1e6 * static_offset
    results["vos8_uv"] = 1e6 * open8["vos_a"]
    results["en_white_nv"] = 1e9 * en_white
    results["rrl_q64"] = share
    results["rrl_q8"] = model.loop_share(open8["gain_held"], loop["rrl_k"], held64["gm1_a"])
    results["gm1_us"] = 1e6 * held64["gm1_a"]
    # the probe in phase B, where the output chopper turns the correction over
    results["gm1_phase_b_pct"] = model.diff_pct(-held64["gm1_b"], held64["gm1_a"])
    results["folding_v"] = held64["folding"]
    for name in ("rrl_pedestal", "rrl_overshoot", "rrl_droop"):
        results[name.replace("rrl_", "rrl_block_")] = loop.pop(name)
    results.update(loop)
    results.update(parameters)
    return results


# RIPPLE OF A MISMATCH SAMPLE

def ripple_sample(bench):
    """The chop ripple at gain 64 of the transistors and of the model with the sample's own offsets.

    The model's other parameters stay at their defaults, the fit at tt
    without mismatch, kicks included. Its offset left by chopping moves the
    output but not the ripple.
    """
    if not bench.seed:
        raise measure.MeasureError("the ripple comparison needs a mismatch sample (SIGNOFF_SEED)")
    codes = trim.committed_codes(ROOT / "benches" / "fixture.inc")
    held, (table, given) = side_by_side([lambda: held_phases(bench, "64"), lambda: chopped(bench, "64")])
    phase_a, phase_b = held["phase_a"], held["phase_b"]
    trim.check_same_draw({"64": {codes["64"]: phase_a}}, {"64": table["out"][0]}, {"64": codes["64"]})
    vos, static_offset = model.chop_offsets(phase_a, phase_b, held["gain_a"])
    transistors = model.ripple(table["time"], table["out"], given)
    step_table, step_given = model.chopped_wave(model_run(bench, "step", {"vos": vos}, codes, noise=0,
                                                          step_ns=STEP_TICK_NS))
    ripple_model = model.ripple(step_table["time"], step_table["out64"], step_given)
    edges = {}
    for name, (time, wave, given_here) in {"transistors": (table["time"], table["out"], given),
                                           "model": (step_table["time"], step_table["out64"], step_given)}.items():
        for period, edge in enumerate(model.sensed_edges(time, wave, given_here)):
            edges[f"edge_period{period}_{name}_mv"] = 1e3 * edge
    return {
        "ripple_diff_pct": model.diff_pct(ripple_model, transistors),
        "ripple_transistors_mvpp": 1e3 * transistors,
        "ripple_model_mvpp": 1e3 * ripple_model,
        "square_transistors_mvpp": 1e3 * model.square_wave(table["time"], table["out"], table["steering"],
                                                           *model.chopping_window(given)),
        "square_held_mvpp": 1e3 * abs(phase_a - phase_b),
        "vos_uv": 1e6 * vos,
        "static_offset_uv": 1e6 * static_offset,
        "gm1_us": 1e6 * held["gm1_a"],
        "seed": int(bench.seed),
        **edges,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ripple", action="store_true", help="the ripple of one mismatch sample, model and transistors")
    options = parser.parse_args()
    report("model", ripple_sample if options.ripple else compare, digits=9)


if __name__ == "__main__":
    main()
