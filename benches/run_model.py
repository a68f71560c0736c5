"""The model bench: fits the real-number model to block runs of the transistors at one corner, then
compares its chopped closed-loop gain with the transistors' and measures its low-frequency noise.

Block runs, each in its own folder under $SIGNOFF_DIR:
  divider    the divider alone, DC, every code of both ranges    -> beta64_k, beta8_k
  open64     held in phase A at gain 64, op and AC               -> a0, fp, r64, vos
  open8      the same at gain 8                                  -> r8
  noise      .noise held in phase A at gain 64                   -> en_white, f_corner, flicker_slope
Each held run starts from nodesets for every node that a power-up of its circuit gives (Bench.settle).
Then the model in Icarus with the real sequencer (a 2 mV step in both ranges, and a long noise run at
gain 64), and the transistors' chopped closed loop of benches/trim_chopped.sp at the committed codes.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402
from command_bench import Bench, cpu_minutes  # noqa: E402

NOISE_SECONDS = 10.0      # the record of the 0.1 to 10 Hz noise
NOISE_SKIP = 2            # windows of 40 chop periods left out at the start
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


# FIT

def fit(bench, codes):
    """{name: value} of the model's parameters at this corner, and the figures of the fit."""
    betas = model.divider_betas(bench.simulate("divider", "model_divider.sp") / "divider.txt")
    held = {}
    for name, bit in (("64", 1), ("8", 0)):
        parameters = [f".param range_bit = {bit}"]
        settled = bench.settle(f"open{name}", "model_open_loop.sp", parameters)
        run = bench.simulate(f"open{name}", "model_open_loop.sp", [*parameters, *settled])
        held[name] = model.open_loop(run)
        held[name]["vos"] = model.first_stage_offset(run / "held_op.txt", held[name]["gain_held"])
    settled = bench.settle("noise", "model_noise.sp")
    en_white, f_corner, slope = model.noise_fit(bench.simulate("noise", "model_noise.sp", settled) / "noise_spectrum.txt")

    parameters = {
        "a0": held["64"]["a0"],
        "fp": held["64"]["fp_hz"],
        "r64": held["64"]["ratio"],
        "r8": held["8"]["ratio"],
        "vos": held["64"]["vos"],
        "en_white": en_white,
        "f_corner": f_corner,
        "flicker_slope": slope,
    }
    for name in model.RANGES:
        for code in range(model.CODES):
            parameters[f"beta{name}_{code}"] = betas[name][code]

    figures = {}
    for name in model.RANGES:
        figures[f"a0_{name}_db"] = measure.decibels(held[name]["a0"])
        figures[f"fp_{name}_hz"] = held[name]["fp_hz"]
        figures[f"gbw_{name}_mhz"] = held[name]["gbw_hz"] / 1e6
        # the divider ratio in place, against the divider run at the same code
        figures[f"beta{name}_insitu_pct"] = model.diff_pct(held[name]["beta_insitu"], betas[name][codes[name]])
        figures[f"gain{name}_held"] = held[name]["gain_held"]
    figures["vos_uv"] = 1e6 * held["64"]["vos"]
    figures["vos8_uv"] = 1e6 * held["8"]["vos"]
    return parameters, figures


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


def main():
    try:
        bench = Bench()
        codes = trim.committed_codes(ROOT / "benches" / "fixture.inc")
        parameters, figures = fit(bench, codes)

        gains_model, _ = trim.chopped_run(model_run(bench, "step", parameters, codes, noise=0))
        transistors = bench.simulate("chopped", "trim_chopped.sp",
                                     [f".param trial64 = {codes['64']}", f".param trial8 = {codes['8']}"])
        gains, _ = trim.chopped_run(transistors)

        window = 40 * 32 / 1.2288e6
        noise_run = model_run(bench, "noise", parameters, codes, seconds=NOISE_SECONDS + NOISE_SKIP * window,
                              step_ns=0, seed=1)
        if abs(measure.settings(noise_run / "settings.txt")["window"] / window - 1) > 1e-9:
            raise measure.MeasureError(f"{noise_run / 'settings.txt'}: the windows are not 40 chop periods")
        noise_pp, noise_rms = model.lf_noise(noise_run / "noise.txt", window, gains_model["64"], NOISE_SECONDS,
                                             skip=NOISE_SKIP)

        results = {}
        for name in model.RANGES:
            results[f"gain{name}_diff_pct"] = model.diff_pct(gains_model[name], gains[name])
        results["lf_noise_uvpp"] = 1e6 * noise_pp
        results["lf_noise_nvrms"] = 1e9 * noise_rms
        for name in model.RANGES:
            results[f"gain{name}_model"] = gains_model[name]
            results[f"gain{name}_transistors"] = gains[name]
        results.update(figures)
        results["en_white_nv"] = 1e9 * parameters["en_white"]
        results.update(parameters)
        results["cpu_min"] = cpu_minutes()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"model: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main()
