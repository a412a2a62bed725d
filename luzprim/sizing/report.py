"""The sizing result as an rst page: the parameter set, the rows at every corner, the widths
tried, the flatness attempts and the half circuit in ngspice at the limiting corners."""

from . import bench, lna

GENERATOR = "luzprim.sizing.report (make sizing)"
BENCH_CORNERS = ("tt", "slow_mos_fast_passives", "slow")


def _table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def render(spec, tables, sized, folder, run):
    """The page for a sizing and its record, as lna.size returns them."""
    chosen, tried = sized
    attempts = lna.flatness_attempts(spec, tables)
    lines = [f".. written by {GENERATOR}; do not edit", "",
             f"The figures below come from {run}.", ""]

    resistor = chosen.resistor
    lines += _table("Sized parameter set", ["Part", "Size", "Note"], [
        ["Input pair", f"{chosen.input_units} units of {chosen.input_unit_w:g} µm a side, L = {chosen.input_l:g} µm",
         f"{chosen.input_w:g} µm a side"],
        ["Cascodes", f"{chosen.cascode_units} units of {chosen.cascode_unit_w:g} µm, L = {chosen.cascode_l:g} µm", ""],
        ["Loads", f"{chosen.load_units} units of {chosen.load_unit_w:g} µm, L = {chosen.load_l:g} µm",
         f"gm/ID of {lna.LOAD['gm_id']:g} at typical"],
        ["Sense resistors", f"{resistor.units} rppd units of {resistor.w:g} × {resistor.l:g} µm in series",
         f"{resistor.resistance():.0f} Ω at typical"],
        ["Cc", f"{chosen.cc * 1e12:g} pF", "the capacitor array cap_lna_cc"],
        ["Tail", f"{chosen.tail_nominal * 1e3:g} mA at the middle trim code",
         f"{chosen.tail_highest * 1e3:.2f} mA at the highest, set by {chosen.trim_corner}"],
        ["Supply at the highest code", f"{chosen.supply_ma:.3f} mA", "with the reference and bias branches"],
    ])

    rows = []
    for corner in chosen.corners:
        rows.append([corner.name, f"{corner.gm1 * 1e3:.2f}", f"{corner.gm5 * 1e3:.2f}", f"{corner.resistance:.0f}",
                     f"{corner.gain_db:.2f}", f"{corner.bandwidth_mhz:.1f}", f"{corner.flatness_db:.2f}",
                     f"{corner.noise_1m:.2f}", f"{corner.noise_100k:.2f}"])
    lines += _table("Half circuit of the sized LNA at each corner, nominal bias",
                    ["Corner", "gm1 (mS)", "gm5 (mS)", "R (Ω)", "Gain (dB)", "BW (MHz)", "Flatness (dB)",
                     "Noise 1 MHz (nV/√Hz)", "Noise 100 kHz (nV/√Hz)"], rows)

    found = lna.margins(spec, chosen)
    lines += _table("Margins of the binding rows at their worst corner", ["Row", "Margin", "Worst corner"], [
        ["gain", f"{found['gain'][0]:.2f} dB", found["gain"][1]],
        ["bandwidth", f"{found['bandwidth'][0]:.2f} dB", found["bandwidth"][1]],
        ["noise_1m", f"{found['noise_1m'][0]:.2f} dB", found["noise_1m"][1]],
        ["supply_current", f"{found['supply_current'][0]:.3f} mA", found["supply_current"][1]],
        ["area", f"{found['area'][0]:.0f} µm²", "rough estimate from the pair cells"],
    ])

    rows = []
    for sizing, margins in tried:
        rows.append([f"{sizing.input_w:g}", f"{sizing.resistor.resistance():.0f}", f"{margins['gain'][0]:.2f}",
                     f"{margins['bandwidth'][0]:.2f}", f"{margins['noise_1m'][0]:.2f}", f"{sizing.area_um2:.0f}",
                     "chosen" if sizing.input_units == chosen.input_units else ""])
    lines += _table("Input widths tried, each with R set for equal gain and bandwidth margins",
                    ["Input W a side (µm)", "R (Ω)", "Gain margin (dB)", "BW margin (dB)", "Noise margin (dB)",
                     "Area estimate (µm²)", ""], rows)

    rows = []
    for number, (sizing, needed) in enumerate(attempts, 1):
        worst_gain = sizing.worst("gain_db")
        rows.append([str(number), f"{sizing.input_w:g}", f"{sizing.resistor.resistance():.0f}",
                     f"{sizing.worst('bandwidth_mhz').bandwidth_mhz:.1f}", f"{worst_gain.gain_db:.2f}",
                     worst_gain.name, f"{sizing.area_um2:.0f}"])
    needed = attempts[0][1] if attempts else lna.bandwidth_for_flatness(spec.flatness) / 1e6
    lines += _table(f"Flatness attempts: R set so the worst corner reaches {needed:.2f} MHz",
                    ["Attempt", "Input W a side (µm)", "R (Ω)", "Worst BW (MHz)", "Worst gain (dB)",
                     "at", "Area estimate (µm²)"], rows)

    rows = []
    for name in BENCH_CORNERS:
        corner = next(item for item in spec.corners if item[0] == name)
        predicted = next(item for item in chosen.corners if item.name == name)
        simulated = bench.run(chosen, corner, folder)
        for label, guess, value in (
                ("gm1 (mS)", predicted.gm1 * 1e3, simulated["gm1"] * 1e3),
                ("gm5 (mS)", predicted.gm5 * 1e3, simulated["gm5"] * 1e3),
                ("gain (dB)", predicted.gain_db, simulated["gain_db"]),
                ("bandwidth (MHz)", predicted.bandwidth_mhz, simulated["bw_mhz"]),
                ("noise at 1 MHz (nV/√Hz)", predicted.noise_1m, simulated["vn_1m"])):
            rows.append([name, label, f"{guess:.3g}", f"{value:.3g}",
                         f"{(value - guess) / abs(guess) * 100:+.1f} %" if "dB" not in label
                         else f"{value - guess:+.2f} dB"])
    lines += _table("Sizing against ngspice on the half circuit", ["Corner", "Figure", "Sizing", "ngspice",
                                                                   "Difference"], rows)
    return "\n".join(lines)


def write(path, spec, tables, sized, folder, run):
    path.write_text(render(spec, tables, sized, folder, run))
    return path
