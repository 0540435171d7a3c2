import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import simulation  # noqa: E402
from simulation import SimulationError  # noqa: E402

EQUIVALENT = Path(__file__).resolve().parent / "phy_load.sp"

# Each pin is swung rail to rail by an ideal source, so that its current is the pin's charge alone. The
# rising edge starts at 1 ns and the falling one at 3 ns, and each window takes 650 ps, which holds the
# driver's inner node until it has settled.
EDGES = ((0.95e-9, 1.6e-9), (2.95e-9, 3.6e-9))
PINS = dict(
    driver="xdriver @ 0 0 vdd vdd pad sky130_fd_sc_hd__clkbuf_16",
    equivalent="xequivalent vdd 0 @ phy_load",
)


def deck(env):
    vdd = env["vdd"]
    lines = ["PHY strobe driver input against its gate equivalent", f".include {env['header']}",
             f".include {env['netlist']}", f".include {EQUIVALENT}", f"vdd vdd 0 {vdd}"]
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


def mismatch_pct(equivalent, driver):
    """Largest |equivalent - driver| / driver over the two edges, in %."""
    if len(equivalent) != 2 or len(driver) != 2:
        raise SimulationError(f"two edges are needed: equivalent {equivalent}, driver {driver}")
    if min(driver) <= 0 or min(equivalent) <= 0:
        raise SimulationError(f"no charge measured: equivalent {equivalent}, driver {driver}")
    return max(abs(e / d - 1) for e, d in zip(equivalent, driver)) * 100


def main():
    env = simulation.corner()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    wave = simulation.run_all(folder, {"phy_load": deck(env)}, parallel=1)["phy_load"]
    found = charges(wave)
    for name, (rise, fall) in found.items():
        print(f"{name}: {rise * 1e15:.3f} fC rising, {fall * 1e15:.3f} fC falling", file=sys.stderr)
    print(f"CPU of the simulations: {simulation.children_cpu_minutes():.2f} minutes", file=sys.stderr)
    simulation.print_figures(dict(charge_err_pct=mismatch_pct(found["equivalent"], found["driver"])))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"phy_load bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
