import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import characterise
import logic
import model
import parts
import post

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lusmac_learn.sv"
MODEL = ROOT / "model" / "lusmac_neuron.sv"
BENCH = ROOT / "bench" / "learn_tb.sv"
MAX_EPOCHS = 30
TASKS = ("and", "or")


# MARGIN

def margin_pct(widths, targets):
    """Worst signed distance of PY from mid-scale over the patterns, positive on the correct
    side, in % FS."""
    if len(widths) != len(targets) or not widths:
        raise ValueError(f"{len(widths)} widths for {len(targets)} targets")
    sides = [(width - 500.0) if target else (500.0 - width) for width, target in zip(widths, targets)]
    return min(sides) / 10.0


def pin_cycles(weights):
    """The four patterns of an epoch on fixed weights, PX0 the constant input."""
    return [(tuple(weights), (1000, 1000 * a, 1000 * b)) for a, b in logic.ORDER]


# ON THE MODEL

def cosimulate(folder, params, task):
    """The model and the update logic in Icarus, learning one task from zero weights."""
    folder.mkdir(parents=True, exist_ok=True)
    logic.compile_bench(folder, [RTL, MODEL, BENCH], "learn_tb")
    text = logic.simulate(folder, [f"+lusmac_params={params}", f"+task={task}", f"+max_epochs={MAX_EPOCHS}"],
                          log_name=f"learn_{task}.log")
    result = logic.learn_result(text, task)
    result["trajectory"] = [line for line in text.splitlines() if line.startswith("epoch ")]
    if len(result["trajectory"]) != 4 * (result["epochs"] + result["learned"]):
        raise ValueError(f"{task}: {len(result['trajectory'])} trajectory lines for {result['epochs']} epochs")

    # An epoch also moves nothing when every step it asks for is stopped by saturation. The rule
    # is then still unmet, and some pattern lies on the wrong side of mid-scale on the model.
    patterns = result["patterns"]
    result["model_margin_pct"] = margin_pct([patterns[pattern][0] for pattern in logic.ORDER],
                                            [patterns[pattern][1] for pattern in logic.ORDER])
    result["saturated"] = bool(result["learned"]) and result["model_margin_pct"] <= 0
    return result


# ON TRANSISTORS

def transistors(folder, header, netlist, vdd, task, weights):
    """The four patterns on the learned weights, after a lead-in cycle of the first."""
    return model.transistor_widths(folder, header, netlist, vdd, pin_cycles(weights),
                                   f"learned {task.upper()} weights {weights} as pins, the four patterns")


# MAIN

def main(folder, header, netlist, vdd):
    parts.niceness = parts.NICENESS["learn"]
    params = characterise.characterise(folder / "characterise", header, netlist, vdd)
    print(f"parameters: {params}")

    # learning on the model
    results = {}
    for task in TASKS:
        result = results[task] = cosimulate(folder / f"learn_{task}", params, task)
        # each learning cycle, for the datasheet's plot (doc/plots.py)
        for line in result["trajectory"]:
            print(line)
        if result["saturated"]:
            result["learned"] = 0
            print(f"{task.upper()}: not learned: after {result['epochs']} epochs the steps were stopped by "
                  f"saturation at weights {result['weights']}, with a pattern on the wrong side on the model")
        elif not result["learned"]:
            print(f"{task.upper()}: not learned within {MAX_EPOCHS} epochs, weights {result['weights']}")
        if result["learned"]:
            print(f"{task.upper()}: learned in {result['epochs']} epochs, weights {result['weights']}")
            post.figure(f"{task}_epochs", result["epochs"])
        else:
            # printed beyond the cap, so that the row fails with the reason beside it
            post.figure(f"{task}_epochs", MAX_EPOCHS + 1)

    # the learned weights as pins, both decks side by side
    learned = [task for task in TASKS if results[task]["learned"]]
    for task in TASKS:
        if task not in learned:
            print(f"{task.upper()}: no learned weights to apply as pins, so {task}_margin_pct is not printed")
    with ThreadPoolExecutor(max_workers=max(len(learned), 1)) as pool:
        runs = {task: pool.submit(transistors, folder / f"pins_{task}", header, netlist, vdd, task,
                                  results[task]["weights"]) for task in learned}
        widths = {task: run.result() for task, run in runs.items()}

    for task in TASKS:
        patterns = results[task]["patterns"]
        targets = [patterns[pattern][1] for pattern in logic.ORDER]
        on_model = [patterns[pattern][0] for pattern in logic.ORDER]
        for index, (a, b) in enumerate(logic.ORDER):
            transistor = f", transistors {widths[task][index]:.1f} ns" if task in widths else ""
            print(f"{task.upper()} pattern ({a},{b}) target {targets[index]}: model {on_model[index]:.1f} ns{transistor}")
        post.figure(f"model_{task}_margin_pct", results[task]["model_margin_pct"])
        if task in widths:
            post.figure(f"{task}_margin_pct", margin_pct(widths[task], targets))


if __name__ == "__main__":
    try:
        main(Path(post.environment("SIGNOFF_DIR")), post.environment("SIGNOFF_HEADER"),
             post.environment("SIGNOFF_NETLIST"), float(post.environment("SIGNOFF_VDD")))
    except (OSError, ValueError, KeyError, AttributeError, TypeError, RuntimeError) as error:
        sys.exit(f"learn.py failed: {error}")
