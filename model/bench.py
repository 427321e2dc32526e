"""Model testbench: block simulations at the corner, then the model over 1000 dies."""
import json
import os
import sys

from model import blocks, decks, montecarlo, spice
from model.die import Parameters
from scripts.line_metrics import line_figures, read_log

ZERO_SIGMA_PS = 1e-6


def lsb_error_pct(model_lsb_ps, line_lsb_ps):
    """Magnitude of the model LSB less the transistor LSB, in percent of the latter's size."""
    if line_lsb_ps == 0:
        raise ValueError("the transistor line gives an LSB of zero")
    return abs(model_lsb_ps - line_lsb_ps) / abs(line_lsb_ps) * 100


def block_parameters(folder, header, netlist, root):
    """Parameters of the model from the chain and arbiter runs, with their CPU time."""
    text, chain_seconds = spice.run(folder, "chain", decks.chain_deck(header, netlist), decks.DONE)
    cells, taps = blocks.chain_arrivals(blocks.read_records(text, "arrival", 1), decks.CHAIN_STAGES)
    figures = blocks.cell_figures(cells)
    figures.update(blocks.select_figures(blocks.select_offsets(cells, taps)))

    arbiter = os.path.join(root, "build", "tdc_arb.spice")
    text, arbiter_seconds = spice.run(folder, "arbiters", decks.arbiter_deck(header, netlist, arbiter), decks.DONE)
    apertures = blocks.read_records(text, "aperture", 1)
    if sorted(apertures) != sorted(str(index) for index in range(decks.ARBITERS)):
        raise ValueError(f"apertures for {len(apertures)} of {decks.ARBITERS} arbiters")
    figures.update(blocks.arbiter_figures(list(apertures.values()),
                                          decks.BISECTION_LOW_PS, decks.BISECTION_HIGH_PS))
    figures["arbiter_unresolved"] = blocks.read_count(text, "unresolved")
    figures["chain_cpu_s"] = chain_seconds
    figures["arbiter_cpu_s"] = arbiter_seconds
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = os.getcwd()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")

    # line at zero interval for the transistors' LSB
    levels = spice.hierarchy(folder, netlist, os.path.join(root, "build", "tdc_macro.spice"))
    _, line_seconds = spice.run(folder, "line", decks.line_deck(header, netlist, levels), decks.DONE)
    start, stop, times = read_log(os.path.join(folder, "line.log"))
    line = line_figures(start, stop, times["pin"], times["hit"])

    # cells, selects and arbiters
    figures = block_parameters(folder, header, netlist, root)
    parameters = Parameters(
        tau_s_ps=figures["tau_s_ps"], tau_f_ps=figures["tau_f_ps"],
        sigma_s_ps=figures["sigma_s_ps"], sigma_f_ps=figures["sigma_f_ps"],
        sigma_select_ps=figures["sigma_select_ps"], sigma_arbiter_ps=figures["sigma_arbiter_ps"],
        select_offset_ps=figures["select_offset_ps"], arbiter_offset_ps=figures["arbiter_offset_ps"],
        line_delta_s_ps=figures["line_delta_s_ps"], line_delta_f_ps=figures["line_delta_f_ps"],
        line_delta_select_ps=figures["line_delta_select_ps"],
        source=f"model testbench at {corner}, mismatch seed {seed or 'none'}")
    parameters.to_json(os.path.join(folder, "parameters.json"))
    for name, value in figures.items():
        shown = " ".join(f"{item:.4g}" for item in value) if isinstance(value, list) else f"{value:.6g}"
        print(f"block {name}: {shown}", file=sys.stderr)

    # figures against the line
    lsb_error = lsb_error_pct(parameters.lsb_ps, line["lsb_ps"])
    print(f"line_lsb_ps = {line['lsb_ps']:.6g} (transistors, zero-interval line run)")
    print(f"lsb_ps = {parameters.lsb_ps:.6g} (model, from the chain of drawn stages)")
    print(f"lsb_error_pct = {lsb_error:.6g} (model LSB against the transistor line)")

    # model over 1000 dies
    sigmas = (parameters.sigma_s_ps, parameters.sigma_f_ps, parameters.sigma_select_ps, parameters.sigma_arbiter_ps)
    if max(sigmas) < ZERO_SIGMA_PS:
        print("model: the blocks show no mismatch in this run, so no INL figures", file=sys.stderr)
        return
    result = montecarlo.run(parameters)
    with open(os.path.join(folder, "code_hits.json"), "w") as output:
        json.dump({"summary": result.summary(), "codes": result.code_hits()}, output, indent=1)
    summary = result.summary()
    print(f"inl_raw_p99_lsb = {summary['inl_raw_p99_lsb']:.6g} (model, 1000 dies, before trim)")
    print(f"inl_trimmed_p99_lsb = {summary['inl_trimmed_p99_lsb']:.6g} (model, 1000 dies, after trim)")
    print(f"inl_reduction_pct = {summary['inl_reduction_pct']:.6g} (model, 1000 dies)")
    print(f"missing_codes_raw = {summary['missing_raw_mean']:.6g} (model, mean over dies)")
    print(f"missing_codes_trimmed = {summary['missing_trimmed_mean']:.6g} (model, mean over dies)")
    print(f"line_cpu_s = {line_seconds:.4g} (transistors)")
    print(f"chain_cpu_s = {figures['chain_cpu_s']:.4g} (transistors)")
    print(f"arbiter_cpu_s = {figures['arbiter_cpu_s']:.4g} (transistors)")


if __name__ == "__main__":
    main()
