# ==============================================================================
# agreement.py    eight levels on the transistors and on the model
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from cercapsar import measure, post
from cercapsar.measure import MeasureError
from model import blocks, sar
from model.sar import ModelError


def model_codes(parameters, levels=measure.LEVEL_CODES):
    """Codes of the level centres on the array as simulated, no draw and no noise."""
    array = sar.Array.ideal(parameters)
    vd = np.array([measure.level_vd(level, parameters.vref) for level in levels])
    vinp, vinn = sar.sampled_inputs(parameters, vd)
    return sar.convert(array, vinp[None], vinn[None])[0]


def local_includes(deck, folder):
    """Copies of the deck's $ROOT includes with $ROOT filled in.

    ngspice lowercases an included file's text before it expands $ROOT, so
    converter.inc would look for the controller under $root. The controller
    is copied beside the deck, because a .model line is lowercased too.
    """
    controller = blocks.ROOT / "build/rtl/sar_ctrl.vvp"
    if not controller.exists():
        raise ModelError(f"{controller} is missing: run make rtl")
    (Path(folder) / controller.name).write_bytes(controller.read_bytes())
    deck = deck.replace(f"$ROOT/build/rtl/{controller.name}", f"./{controller.name}")
    lines = []
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
            source = blocks.ROOT / fields[1][len("$ROOT/"):]
            copy = Path(folder) / source.name
            text = source.read_text().replace(f"$ROOT/build/rtl/{controller.name}", f"./{controller.name}")
            copy.write_text(text.replace("$ROOT", str(blocks.ROOT)))
            line = f".include {copy}"
        lines.append(line.replace("$ROOT", str(blocks.ROOT)))
    return "\n".join(lines) + "\n"


def compare(levels, model, transistors):
    levels = np.asarray(levels, dtype=float)
    model_error = np.asarray(model, dtype=float) - levels
    transistor_error = np.asarray(transistors, dtype=float) - levels
    return {
        "model_mean_error_lsb":      float(np.mean(model_error)),
        "transistor_mean_error_lsb": float(np.mean(transistor_error)),
        "gap_lsb":                   float(abs(np.mean(model_error) - np.mean(transistor_error))),
        "worst_gap_lsb":             float(np.max(np.abs(model_error - transistor_error))),
    }


def main():
    environment = os.environ
    try:
        folder, header, netlist = blocks.run_paths(environment)
        vdd = blocks.corner_value(environment, "vdd")
        vref = blocks.corner_value(environment, "vref")
        fclk = blocks.corner_value(environment, "fclk")

        # whole circuit first, the blocks beside it
        deck = blocks.compose(blocks.ROOT / "bench/convert.sp", header, netlist)
        deck = local_includes(deck, folder)
        parameters = blocks.beside_blocks(deck, folder, "convert", header, netlist, environment)

        table = measure.read_table(Path(folder) / "convert.dat")
        transistors = post.convert_figures(table, vdd, vref, fclk)
        transistor_codes = [transistors[f"code_{level:04d}"] for level in measure.LEVEL_CODES]
        model = model_codes(parameters)
        figures = compare(measure.LEVEL_CODES, model, transistor_codes)
    except (ModelError, MeasureError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for level, code, transistor in zip(measure.LEVEL_CODES, model, transistor_codes):
        print(f"model_code_{level:04d} = {int(code)}")
        print(f"transistor_code_{level:04d} = {int(transistor)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
