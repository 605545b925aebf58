import inspect
import json
from dataclasses import replace
from importlib import resources
from pathlib import Path

import numpy

from vemta import devices, mismatch, spice
from vemta.devices import FIGURES, MEASURED, POLARITIES, pair_figures
from vemta.pelgrom import FitError, pooled, sigma_and_error

# seeds of the model's own draws sit this far above the kit's, so no sample shares a stream
SEED_OFFSET = 500000


def plan_for(config):
    plan = devices.layout(config)
    temperatures = [float(t) for t in config["devices"]["held_out_temperatures"]]
    return replace(plan, widths=[plan.widths[-1]], lengths=[plan.lengths[-1]], temperatures=temperatures,
                   fit_geometries=0)


def rewritten(config):
    plan = plan_for(config)
    models = {"nmos": config["devices"]["nmos"], "pmos": config["devices"]["pmos"]}
    lines, saves = devices.pair_lines(plan, models)
    text, transistors = mismatch.rewrite("\n".join(lines), models)
    return plan, text, transistors, saves


def sample_deck(config, kit, include, sample, seed, netlist=None):
    plan, text, transistors, saves = netlist or rewritten(config)
    # rows of the draw: gate offset, beta and length, each in transistor order
    draws = mismatch.draw(3 * len(transistors), seed).reshape(3, len(transistors))
    parameters = []
    for transistor, offset, current, change in zip(transistors, draws[0], draws[1], draws[2]):
        width, length = transistor.width * 1e6, transistor.length * 1e6
        function = f"({width:g}, {length:g}, vemta_temp)"
        polarity = transistor.polarity
        parameters.append(f".param {transistor.dvth} = {{vemta_vth0_{polarity}{function} * {offset:.12g}}}")
        parameters.append(f".param {transistor.wfac} = {{1 + vemta_beta_{polarity}{function} * {current:.12g}}}")
        parameters.append(f".param {transistor.dlen} = {{vemta_length_{polarity}(vemta_temp) * {change:.12g}}}")
    template = resources.files("vemta.decks").joinpath("model_pairs.sp").read_text()
    return template.format(
        sample=sample, seed=seed, library=kit.library_line(kit.nominal), include=Path(include).resolve(),
        vdd=plan.vdd, vds_linear=plan.vds_linear, step=plan.step, devices=text,
        parameters="\n".join(parameters), saves=" ".join(saves),
        temperatures=" ".join(f"{t:g}" for t in plan.temperatures), raw="out.raw"), plan


def truncation_error(model, model_error, kit, kit_error):
    ratio = model / (mismatch.TRUNCATED_SIGMA * kit)
    return ratio - 1, ratio * float(numpy.hypot(model_error / model, kit_error / kit))


def run(config, kit, profile, build, jobs):
    build = Path(build)
    include = build / "fit" / "mismatch.lib"
    kit_result = build / "fit" / "result.json"
    for path in (include, kit_result):
        if not path.is_file():
            raise FitError(f"{path} is missing: run 'vemta fit' first")
    version = spice.digest(inspect.getsource(devices.measure), inspect.getsource(devices.threshold),
                           inspect.getsource(mismatch))
    tasks = []
    netlist = rewritten(config)
    for sample in range(profile.samples):
        seed = profile.seed + SEED_OFFSET + sample
        text, plan = sample_deck(config, kit, include, sample, seed, netlist)
        key = spice.digest(text, include.read_text(), version)
        tasks.append({"key": key, "deck": text, "label": f"model sample {sample} (seed {seed})",
                      "cache": str(build / "cache" / "inject" / f"{key}.npz"), "layout": plan.__dict__})
    results, counts = spice.run_all("inject", tasks, kit, devices.measure, build / "work" / "inject", jobs)
    stacked = {name: numpy.stack([result[name] for result in results]) for name in MEASURED}
    pairs = pair_figures(**stacked)

    reference = json.loads(kit_result.read_text())
    kit_temperatures = [float(t) for t in reference["meta"]["temperatures"]]
    rows = []
    for figure in FIGURES:
        sigma, error = sigma_and_error(pooled(pairs[figure]))
        kit_sigma, kit_error = (numpy.array(x) for x in reference["sigmas"][figure])
        for t, temperature in enumerate(plan.temperatures):
            k = kit_temperatures.index(temperature)
            for p, polarity in enumerate(POLARITIES):
                model, model_error = float(sigma[t, p, 0]), float(error[t, p, 0])
                measured, measured_error = float(kit_sigma[k, p, -1]), float(kit_error[k, p, -1])
                difference, difference_error = truncation_error(model, model_error, measured, measured_error)
                rows.append({"polarity": polarity, "figure": figure, "temperature": temperature,
                             "model": model, "kit": measured, "error": difference, "error_se": difference_error})
    core_seconds = float(sum(float(result["core_seconds"]) for result in results))
    out = {"rows": rows, "samples": profile.samples, "seed_range": [profile.seed + SEED_OFFSET, profile.seed + SEED_OFFSET + profile.samples - 1],
           "pairs": plan.pairs, "truncated_sigma": mismatch.TRUNCATED_SIGMA, "core_seconds": core_seconds,
           "sections_loaded": kit.describe(tasks[0]["deck"]), **counts}
    folder = build / "inject"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_atomic(folder / "result.json", json.dumps(out, indent=1))
    return out
