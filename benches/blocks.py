"""Block measurements at one corner, the model's parameter file, and the model's cold start."""

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import model_fit  # noqa: E402
import prc  # noqa: E402
import pulse_table  # noqa: E402
import ringdeck  # noqa: E402
import rx_bench  # noqa: E402
import sampler_offset  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = spice.ROOT
TARGET_HZ = 4.8e9
FORWARDED_MHZ = tuple(range(1600, 2401, 50))
DUTY = 0.48
HOLD_NS = 10000
COLD_JOBS = 3

# the loop bench's transistor run is the longest single run of a sign-off run, so this bench takes
# the cores that the loop runs leave idle
NICE = 5
REPLAY_START_NS = 0.45


class BenchError(RuntimeError):
    pass


class Figures:
    """Every figure is printed as it is measured and kept for the fit."""

    def __init__(self, path):
        self.path = Path(path)
        self.lines = []
        self.lock = threading.Lock()

    def add(self, name, value, digits=6):
        self.echo(f"{name} = {value:.{digits}g}")

    def echo(self, line):
        with self.lock:
            print(line, flush=True)
            self.lines.append(line)
            self.path.write_text("\n".join(self.lines) + "\n")


# The ring table runs as two chains of bands side by side. Each chain starts once from the
# preset and then from its own runs, so the two are independent and every setting runs once.
CHAINS = ((0, 1, 2, 3), (4, 5, 6, 7))


def chain_of(band):
    return next(index for index, chain in enumerate(CHAINS) if band in chain)


class RingStages:
    """The ring table and the phase response, one pipeline a chain.

    Each chain runs its bands at code 256, waits for the other chain's, and so knows the band
    nearest 4.8 GHz (for the carries) and the bands of the phase response. It then runs its bands
    at codes 0 and 511, the carries if it holds that band, and at once the phase response of the
    frequencies whose bands it holds, so neither chain waits for the other's table. Within a chain
    each code runs through every band before the next code, so each run starts from the same code
    in the band before.
    """

    def __init__(self, chains, workdir, figures):
        self.chains = chains
        self.workdir = workdir
        self.figures = figures
        self.bands = {}
        self.middles_known = threading.Barrier(len(CHAINS))
        self.table_done = threading.Event()
        self.lock = threading.Lock()
        self.tables_left = len(CHAINS)
        self.table_error = None
        self.wave = None
        self.responses = {}

    def run(self):
        """Returns the failed stage names; the table is done (or failed) when table_done is set."""
        with ThreadPoolExecutor(max_workers=len(CHAINS)) as pool:
            outcomes = list(pool.map(self.chain, range(len(CHAINS))))
        failed = []
        if self.table_error or any(outcome == "ring" for outcome in outcomes):
            failed.append("ring")
        if failed or any(outcome for outcome in outcomes):
            failed.append("phase response")
        else:
            for line in prc.report(self.responses):
                self.figures.echo(line)
        return failed

    def chain(self, index):
        ring = self.chains[index]
        try:
            try:
                for band in CHAINS[index]:
                    self.bands.setdefault(band, {})[256] = ring.frequency(band, 256)
            finally:
                self.middles_known.wait()
            if any(256 not in self.bands.get(band, {}) for band in range(8)):
                raise BenchError("the other chain has no band at code 256")
            middles = {band: codes[256] for band, codes in self.bands.items()}
            for code in (0, 511):
                for band in CHAINS[index]:
                    self.bands[band][code] = ring.frequency(band, code)
            carry_band = tuning.nearest_band(middles, TARGET_HZ)
            if chain_of(carry_band) == index:
                self.carries(ring, carry_band)
        except (BenchError, MeasureError, spice.SimError, OSError, threading.BrokenBarrierError) as error:
            print(f"blocks: ring: {error}", file=sys.stderr)
            self.table_finished(error)
            return "ring"
        self.table_finished(None)

        try:
            for name, target in prc.FREQUENCIES.items():
                band = tuning.nearest_band(middles, target)
                if chain_of(band) != index:
                    continue
                setting = ringdeck.nearest_setting(ring, target, band=band)[:2]
                found = prc.curves(ring, {name: setting}, workdir=self.workdir, jobs=2)
                with self.lock:
                    self.responses.update(found)
        except (BenchError, MeasureError, spice.SimError, OSError) as error:
            print(f"blocks: phase response: {error}", file=sys.stderr)
            return "phase response"
        return None

    def carries(self, ring, band):
        """The carries of the band nearest 4.8 GHz and the run that the sampler replays."""
        frequencies = dict(self.bands[band])
        carries = [code for carry in tuning.CARRIES for code in (carry - 1, carry)]
        for code in carries:
            frequencies[code] = ring.frequency(band, code)
        steps = tuning.carry_steps(frequencies)
        self.carry_lines = [("carry_band", band),
                            ("dac_lsb_low_mhz", (frequencies[256] - frequencies[0]) / 256 / 1e6),
                            ("dac_lsb_high_mhz", (frequencies[511] - frequencies[256]) / 255 / 1e6)]
        self.carry_lines += [(f"dac_carry_step_{code}_lsb", step) for code, step in steps.items()]
        self.carry_lines += [("dac_carry_step_max_lsb", max(steps.values())),
                             ("dac_carry_step_min_lsb", min(steps.values())),
                             ("dac_carry_step_lsb", tuning.worst_carry(steps))]
        nearest = min(carries, key=lambda code: abs(frequencies[code] - TARGET_HZ))
        self.wave = ring.run(band, nearest, wave=True)

    def table_finished(self, error):
        """The last chain to finish its table prints it and lets the sampler start."""
        with self.lock:
            if error is not None:
                self.table_error = error
            self.tables_left -= 1
            if self.tables_left:
                return
        if self.table_error is None:
            for band in range(8):
                for code, name in zip(tuning.ENDS, ("low", "mid", "high")):
                    self.figures.add(f"band{band}_{name}_ghz", self.bands[band][code] / 1e9)
            for name, value in self.carry_lines:
                self.figures.add(name, value)
        self.table_done.set()


def slimmer_figures(workdir, corner, figures):
    found = pulse_table.measure_table(workdir / "slimmer", corner)
    for name, value in found.items():
        figures.add(name, value)
    return found


def sampler_figures(workdir, corner, wave, pick_width_ps, figures):
    """Zero, slope, trim and offsets with the slimmer's own pick width at this corner."""
    sampler_offset.set_pick_width(pick_width_ps * 1e-12)
    folder = spice.prepare(workdir / "sampler", corner)
    vdd = spice.corner_value(folder, "vdd")
    # the run starts settled; the replay's window opens 0.4 ns before its first crossing
    ring, found = sampler_offset.replay(folder / "replay", corner, wave.time, wave.signals, vdd,
                                        REPLAY_START_NS * 1e-9)
    figures.add("sampler_f_ghz", ring["frequency"] / 1e9)
    figures.add("sampler_level_v", ring["level"])
    figures.add("sampler_mv_per_deg", ring["mv_per_deg"])
    figures.add("sampler_zero_rise_ps", found["replay_zero_rise_ps"])
    figures.add("sampler_zero_fall_ps", found["replay_zero_fall_ps"])

    # trim step and the offsets over the fixed seeds at the ring's common level, every split the
    # mean of the one after a 0 and the one after a 1 in bb
    def split(name, code=sampler_offset.CODE, cell="sampler", netlist=""):
        return sampler_offset.split_both_ways(folder / name, corner, ring["level"], vdd, code, cell,
                                              netlist)

    (below, _), (nominal, hysteresis), (above, _) = (split(f"code{code}", code)
                                                     for code in (31, 32, 33))
    step = (above - below) / 2
    figures.add("sampler_split_nominal_mv", nominal)
    figures.add("sampler_hysteresis_mv", hysteresis)
    figures.add("sampler_trim_step_mv", step)
    figures.add("sampler_trim_step_deg", step / ring["mv_per_deg"])
    figures.add("sampler_t0_nominal", sampler_offset.true_zero(nominal, step))
    figures.echo(f"# sampler mismatch: every FinFET gets its own delvtrand drawn at "
                 f"{sampler_offset.SIGMA_V * 1e3:g} mV sigma, seeds "
                 f"{', '.join(str(seed) for seed in sampler_offset.SEEDS)} (numpy default_rng)")
    offsets = {}
    for seed in sampler_offset.SEEDS:
        text, cell = sampler_offset.mismatched(sampler_offset.inline_includes(spice.cells_text()),
                                               "sampler", f"seed{seed}", np.random.default_rng(seed))
        offsets[seed] = split(f"seed{seed}", cell=cell, netlist=text)[0] - nominal
        figures.add(f"sampler_offset_seed{seed}_mv", offsets[seed])
    seed, worst = sampler_offset.worst_offset(offsets)
    figures.add("sampler_offset_worst_mv", worst)
    figures.add("sampler_offset_worst_seed", seed)
    figures.add("sampler_offset_worst_deg", worst / ring["mv_per_deg"])
    figures.add("sampler_t0_true", sampler_offset.true_zero(nominal + worst, step))


def model_sources():
    """The models in model.mk's order, then the logic without its d_cosim wrapper."""
    text = (ROOT / "model" / "model.mk").read_text().replace("\\\n", " ")
    match = re.search(r"^MODEL_SOURCES\s*:=\s*\$\(addprefix\s+\$\(MODEL_ROOT\)/model/,([^)]*)\)",
                      text, re.M)
    if not match:
        raise BenchError("model.mk has no MODEL_SOURCES")
    models = [ROOT / "model" / name for name in match.group(1).split()]
    logic = [path for path in loop.rtl_sources() if path.name != "suwquad_cosim.sv"]
    return models + logic


def build_testbench(workdir):
    bench = ROOT / "tb" / "tb_logic.sv"
    if not bench.exists():
        raise BenchError("tb/tb_logic.sv does not exist, so the cold start cannot run")
    folder = Path(workdir) / "model_tb"
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in model_sources() + [bench]]
    command = ["verilator", "--binary", "--timing", "--assert", "--timescale", "1ps/1fs",
               "-Wno-fatal", "--top-module", "tb_logic", "-Mdir", str(folder), "-o", "tb_logic"]
    with open(folder / "build.log", "w") as log:
        status = subprocess.run(command + sources, stdout=log, stderr=subprocess.STDOUT).returncode
    binary = folder / "tb_logic"
    if status != 0 or not binary.exists():
        raise BenchError(f"the model testbench did not build; see {folder / 'build.log'}")
    return binary


COLD_LINES = {"cold_start_ns": float, "code_changes": int, "static_phase_deg": float}


def cold_result(text):
    """Figures of one cold-start case as tb_logic prints them; any missing one fails.

    A case that never locked prints none of them, and gives {"locked": False}.
    """
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("- ")]
    verdict = re.fullmatch(r"case cold: (pass|MISS)(\s.*)?", lines[-1].strip()) if lines else None
    if not verdict:
        raise BenchError("the testbench's last line is not the cold case's verdict")
    if verdict.group(1) == "MISS" and "never locked" in (verdict.group(2) or ""):
        if any(re.search(rf"^\s*{name}\s*=", text, re.M) for name in COLD_LINES):
            raise BenchError("a case that never locked printed lock figures")
        return {"locked": False, "pass": False}
    found = {"locked": True}
    for name, kind in COLD_LINES.items():
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"the testbench printed {name} {len(values)} times, expected once")
        try:
            found[name] = kind(values[0])
        except ValueError:
            raise BenchError(f"{name} = {values[0]} is not a number") from None
        if not np.isfinite(found[name]):
            raise BenchError(f"{name} = {values[0]} is not finite")
    found["pass"] = verdict.group(1) == "pass"
    return found


def nearest_response(mhz, names=model_fit.FREQUENCIES):
    """The measured phase response nearest the ring's frequency, twice the forwarded clock, on a
    log scale, since the lock range scales with the ring's own speed."""
    return min(names, key=lambda name: abs(np.log(2 * mhz / names[name])))


def cold_start(workdir, params, figures):
    """Every forwarded clock runs and prints what it can before a missing figure fails.

    params maps each phase response's name to its parameter file.
    """
    binary = build_testbench(workdir)

    def simulate(mhz):
        command = [str(binary), "+case=cold", f"+forwarded_mhz={mhz}", f"+duty={DUTY}",
                   f"+hold_ns={HOLD_NS}", f"+model_params={params[nearest_response(mhz)]}"]
        return subprocess.run(command, capture_output=True, text=True, cwd=binary.parent)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=COLD_JOBS) as pool:
        runs = dict(zip(FORWARDED_MHZ, pool.map(simulate, FORWARDED_MHZ)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, errors = {}, []
    for mhz in FORWARDED_MHZ:
        run = runs[mhz]
        (binary.parent / f"cold_{mhz}.log").write_text(run.stdout + run.stderr)
        try:
            results[mhz] = cold_result(run.stdout)
        except BenchError as error:
            errors.append(f"{mhz} MHz: {error}; see {binary.parent / f'cold_{mhz}.log'}")
            continue
        figures.add(f"cold_locked_{mhz}", int(results[mhz]["locked"]))
        if not results[mhz]["locked"]:
            continue
        figures.add(f"cold_start_us_{mhz}", results[mhz]["cold_start_ns"] / 1e3)
        figures.add(f"code_changes_{mhz}", results[mhz]["code_changes"])
        figures.add(f"static_phase_deg_{mhz}", results[mhz]["static_phase_deg"])
        figures.add(f"cold_pass_{mhz}", int(results[mhz]["pass"]))
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    figures.add("cold_clocks", len(FORWARDED_MHZ))
    figures.add("cold_core_minutes", seconds / 60, 3)
    if errors:
        raise BenchError("; ".join(errors))
    unlocked = [mhz for mhz, found in results.items() if not found["locked"]]
    if unlocked:
        figures.echo(f"# never locked at {', '.join(f'{mhz} MHz' for mhz in unlocked)}, so "
                     f"cold_start, code_changes and static_phase_deg have no figure")
    for name, value in cold_summary(results).items():
        figures.add(name, value)


def cold_summary(results):
    """The worst of every figure over the forwarded clocks, each with the clock that gave it.

    A clock that never locked leaves every row without a figure, so the rows fail unjudged
    rather than on the clocks that did lock. Of equal figures the lowest clock is named.
    """
    if not results:
        raise BenchError("no cold-start results")
    if not all(r["locked"] for r in results.values()):
        return {}
    clocks = sorted(results)

    def worst(key):
        mhz = max(clocks, key=lambda clock: (key(results[clock]), -clock))
        return key(results[mhz]), mhz

    start, start_mhz = worst(lambda r: r["cold_start_ns"])
    changes, changes_mhz = worst(lambda r: r["code_changes"])
    phase, phase_mhz = worst(lambda r: abs(r["static_phase_deg"]))
    return {"cold_start_us": start / 1e3, "cold_start_worst_mhz": start_mhz,
            "code_changes": changes, "code_changes_worst_mhz": changes_mhz,
            "static_phase_deg": phase, "static_phase_worst_mhz": phase_mhz}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    workdir = Path(args.dir or ROOT / "build" / "blocks" / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    figures = Figures(workdir / "figures.txt")
    params = workdir / "model_params.txt"
    params_low = workdir / "model_params_3g2.txt"
    command = f"python3 benches/blocks.py --corner {args.corner} --dir {args.dir or workdir}"

    os.nice(NICE)

    # Every block is measured even when one fails, and the fit needs them all. The slimmer runs
    # beside the ring's chains, and the sampler, which replays a ring run with the slimmer's pick
    # width, follows the table and the slimmer.
    chains = [ringdeck.Ring(workdir / "ring" / f"chain{index}", args.corner)
              for index in range(len(CHAINS))]
    stages = RingStages(chains, workdir, figures)
    measured = {}
    failed = []

    # the receiver feeds no figure of the fit, so its failure fails the bench but not the model
    unfitted = []

    def pulse_stages():
        try:
            measured["pulses"] = slimmer_figures(workdir, args.corner, figures)
        except (BenchError, MeasureError, spice.SimError, OSError) as error:
            failed.append("slimmer")
            print(f"blocks: slimmer: {error}", file=sys.stderr)
        try:
            for name, value in rx_bench.measure(workdir / "rx", args.corner).items():
                figures.add(name, value)
        except (MeasureError, spice.SimError, OSError) as error:
            unfitted.append("receiver")
            print(f"blocks: receiver: {error}", file=sys.stderr)
        stages.table_done.wait()
        if stages.wave is None or "pulses" not in measured:
            failed.append("sampler")
            print("blocks: sampler: no ring run to replay or no pick width", file=sys.stderr)
            return
        try:
            sampler_figures(workdir, args.corner, stages.wave, measured["pulses"]["pick_width_ps"],
                            figures)
        except (BenchError, MeasureError, spice.SimError, OSError) as error:
            failed.append("sampler")
            print(f"blocks: sampler: {error}", file=sys.stderr)

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(stages.run), pool.submit(pulse_stages)]
        failed += jobs[0].result()
        jobs[1].result()

    if not failed:
        try:
            fitted = model_fit.fit(model_fit.read_figures([figures.path]), workdir, "4g8")
            model_fit.write(params, fitted, args.corner, "4g8", command)
            # the slow half of the range runs with the response measured at 3.2 GHz
            fitted = model_fit.fit(model_fit.read_figures([figures.path]), workdir, "3g2")
            model_fit.write(params_low, fitted, args.corner, "3g2", command)
            cold_start(workdir, {"4g8": params, "3g2": params_low}, figures)
        except (BenchError, model_fit.FitError, OSError) as error:
            failed.append("model")
            print(f"blocks: model: {error}", file=sys.stderr)
    else:
        print(f"blocks: no model fit, because {', '.join(failed)} failed", file=sys.stderr)

    print(f"ring_runs = {sum(run.runs for ring in chains for run in ring.done.values())}")
    for line in spice.core_minutes_lines():
        print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_core_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 1 if failed or unfitted else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
