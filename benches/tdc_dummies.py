import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_cells  # noqa: E402
import measure  # noqa: E402
import simulation  # noqa: E402
from simulation import SimulationError  # noqa: E402

# Each pin is swung rail to rail by an ideal source, so that its current is the pin's charge alone. The
# rising edge starts at 1 ns and the falling one at 3 ns, and each window takes 650 ps.
EDGES = ((0.95e-9, 1.6e-9), (2.95e-9, 3.6e-9))
PINS = dict(
    flop="xflop vdd 0 vdd @ q_flop sa_flop",
    flop_dummy="xflop_dummy vdd 0 @ plevane_flop_dummy",
    divider="xdivider vdd 0 @ d2 d2b div_tspc2",
    divider_dummy="xdivider_dummy vdd 0 @ plevane_divider_dummy",
)


def deck(env):
    vdd = env["vdd"]
    lines = ["TDC dummy inputs against the pins they stand for", f".include {env['header']}",
             f".include {env['netlist']}", f".include {env['folder'] / 'phase_dummies.sp'}", f"vdd vdd 0 {vdd}"]
    for name, instance in PINS.items():
        lines += [f"v_{name} n_{name} 0 PULSE(0 {vdd} 1n 100p 100p 1.9n 4n)", instance.replace("@", f"n_{name}")]
    lines += [".options method=trap", ".control", "set num_threads=1", "tran 1p 5n 0 1p",
              "write {name}.raw " + " ".join(f"i(v_{name})" for name in PINS), ".endc", ".end", ""]
    return "\n".join(lines)


def charges(wave):
    """Charge into each pin over the rising and the falling edge, both as positive numbers."""
    found = {}
    for name in PINS:
        current = wave[f"i(v_{name})"]
        found[name] = [abs(measure.integral(wave["time"], current, start, stop)) for start, stop in EDGES]
    return found


def mismatch_pct(dummy, real):
    """Largest |dummy - real| / real over the two edges, in %."""
    if min(real) <= 0 or min(dummy) <= 0:
        raise SimulationError(f"no charge measured: dummy {dummy}, pin {real}")
    return max(abs(d / r - 1) for d, r in zip(dummy, real)) * 100


def main():
    env = simulation.corner()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "phase_dummies.sp").write_text(dco_cells.phase_dummies(dco_cells.read_cell("tdc")))
    wave = simulation.run_all(folder, {"tdc_dummies": deck(env)}, parallel=1)["tdc_dummies"]
    found = charges(wave)
    for name, (rise, fall) in found.items():
        print(f"{name}: {rise * 1e15:.3f} fC rising, {fall * 1e15:.3f} fC falling", file=sys.stderr)
    simulation.print_figures(dict(
        flop_charge_err_pct=mismatch_pct(found["flop_dummy"], found["flop"]),
        divider_charge_err_pct=mismatch_pct(found["divider_dummy"], found["divider"]),
    ))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"tdc_dummies bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
