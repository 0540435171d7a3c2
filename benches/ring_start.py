from dco_cells import cell_roles, window_flops
from dco_deck import N_TABLE, fine_codes
from netlist import instance_model, subckt_body


# CELL READING

def _fets(body, kind="fet"):
    """(drain, gate, source) of every transistor line of a subcircuit body whose model holds kind."""
    fets = []
    for line in body:
        tokens = line.split()
        if tokens[0].lower().startswith("x") and kind in instance_model(tokens):
            fets.append(tuple(tokens[1:4]))
    return fets


def master_before(body, slave, clocks, name):
    """(output, input) of the master's inverter that the slave node's clocked pass gate takes it from.
    Other nodes on the pass gate (a keeper's stack) are driven by no inverter."""
    passed = {other for drain, gate, source in _fets(body) if gate in clocks
              for end, other in ((drain, source), (source, drain)) if end == slave}
    drivers = []
    for node in passed:
        try:
            drivers.append((node, inverter_input(body, node)))
        except ValueError:
            continue
    if len(drivers) != 1:
        raise ValueError(f"{name} has no single master inverter before its slave")
    return drivers[0]


def inverter_input(body, net):
    """The input of the static inverter that drives net: a PMOS from its supply (VDD or a lower rail) and
    an NMOS from VSS with one gate."""
    pull_up = {gate for drain, gate, source in _fets(body, "pfet") if drain == net}
    pull_down = {gate for drain, gate, source in _fets(body, "nfet") if drain == net and source == "VSS"}
    common = pull_up & pull_down
    if len(common) != 1:
        raise ValueError(f"{net} is not driven by one static inverter")
    return common.pop()


# DIVIDER COUNTER

def counter_flops(div_text):
    """The counter flops of div_mod68 as [(instance, output, slave node, master node)].

    A counter flop drives s1, s2 or s3. Its output inverter's input is the slave node, and the master
    node is the other gate of the clocked stacks that drive the slave.
    """
    _, body = subckt_body(div_text, "div_mod68")
    flops = []
    for line in body:
        tokens = line.split()
        if not tokens[0].lower().startswith("x") or "fet" in instance_model(tokens):
            continue
        model = instance_model(tokens)
        ports, inner = subckt_body(div_text, model)
        if not {"d", "q", "cp", "cn"} <= set(ports):
            continue
        nets = dict(zip(ports, tokens[1:1 + len(ports)]))
        if nets["q"] not in ("s1", "s2", "s3"):
            continue
        slave = inverter_input(inner, "q")
        clocked = {source for drain, gate, source in _fets(inner) if drain == slave and gate in ("cp", "cn")}
        masters = {gate for drain, gate, source in _fets(inner)
                   if drain in clocked and source in ("VDD", "VSS")} - {"q"}
        if len(masters) != 1:
            raise ValueError(f"counter flop {tokens[0]} has no single master node")
        flops.append((tokens[0].lower(), nets["q"], slave, masters.pop()))
    if sorted(flop[1] for flop in flops) != ["s1", "s2", "s3"]:
        raise ValueError(f"counter flops drive {sorted(flop[1] for flop in flops)}, expected s1 to s3")
    return flops


def counter_start(div_text, n, instance="xdiv"):
    """Node levels (0 or 1) that start the counter in its last state, N/2 - 1.

    With fb held high under .ic this is the state at a load, so the first divider cycle after the
    operating point is a whole one. The flops take the complement of the next count, which is 0, and
    their C2MOS masters invert it, so every master node is low.
    """
    last = n // 2 - 1
    levels = {}
    for name, output, slave, master in counter_flops(div_text):
        bit = last >> (int(output[1:]) - 1) & 1
        levels[f"{instance}.{name}.{slave}"] = 1 - bit
        levels[f"{instance}.{name}.{master}"] = 0
    return levels


# WINDOW FLOPS

def window_flop_nodes(fine_text, core_instance="xdco", fine_instance="xfine"):
    """Storage nodes of each window flop by the role of the cell it drives: {role: (a, ab, b, bb)}.

    b and bb drive the on and off outputs through single inverters, so the window is on with b low.
    ab feeds b through the slave's pass gate and is an inverter's output, whose input is a, the
    master's node.
    """
    _, cells = cell_roles(fine_text)
    _, body = subckt_body(fine_text, "dco_fine_dac")
    cell_gates = {}
    for line in body:
        tokens = line.split()
        if tokens[0].lower() in cells.values():
            ports, _ = subckt_body(fine_text, instance_model(tokens))
            nets = dict(zip(ports, tokens[1:1 + len(ports)]))
            cell_gates[tokens[0].lower()] = (nets["on"], nets["off"])
    role_of = {cell_gates[cell]: role for role, cell in cells.items()}
    found = {}
    for flop, on_net, off_net in window_flops(fine_text):
        role = role_of.get((on_net, off_net))
        if role is None:
            raise ValueError(f"window flop {flop} drives no window cell")
        model = next(instance_model(line.split()) for line in body if line.split()[0].lower() == flop)
        _, inner = subckt_body(fine_text, model)
        b = inverter_input(inner, "on")
        bb = inverter_input(inner, "off")
        ab, a = master_before(inner, b, ("ck", "ckn"), f"window flop {flop}")
        prefix = f"{core_instance}.{fine_instance}.{flop}"
        found[role] = tuple(f"{prefix}.{node}" for node in (a, ab, b, bb))
    if sorted(found) != sorted(cells):
        raise ValueError(f"window flops found for {sorted(found)}, expected {sorted(cells)}")
    return found


# HOLDS

def hold_line(name, node, target, gate):
    """A B-source that pulls node to target with 1 S while v(gate) is 1 V and carries nothing at 0 V.

    target is an expression of the level, a number or v(NODE). The holds set a run's start as .ic does,
    but the session can alter them from run to run, and they also hold a DC sweep, which .ic does not.
    """
    return f"b{name} {node} 0 i = v({gate}) * (v({node}) - {target})"


# RUN START
# A session holds each run's start with B-sources whose levels it alters from run to run, and lets go of
# them after the first step, so that the holds add nothing to the run itself.

HOLD = "start_hold"


def window_counts(fine, n=N_TABLE):
    """Counts of the PWM, trim and quarter windows of a fine word."""
    _, m, j, u = fine_codes(fine, n)
    return dict(pwm=m, trima=(j + 1) // 2, trimb=j // 2, quarter=u)


def start_holds(supplies, fine_text, vdd):
    """Holds of a run's start: every stage supply pair at v(start_p) and v(start_n), and each window flop
    as a load leaves it, on while v(win_ROLE) is high. vstart_hold turns them all on and off.

    Only the flop's slave (b and bb) is held. k4 is high through the operating point, so the slave is open
    and the master keeps what it holds, which then follows the slave through ab. Held at a and ab as well,
    every operating point at ff went through source stepping, some 190 s against 11 s.
    """
    lines = [f"v{HOLD} {HOLD} 0 1", "vstart_p start_p 0 0", "vstart_n start_n 0 0"]
    for index, (vp, vn) in enumerate(supplies):
        lines.append(hold_line(f"start_p{index}", vp, "v(start_p)", HOLD))
        lines.append(hold_line(f"start_n{index}", vn, "v(start_n)", HOLD))
    for role, (_, _, b, bb) in window_flop_nodes(fine_text).items():
        lines += [f"vwin_{role} win_{role} 0 0", f"bcomplement_{role} win_{role}_b 0 v = {vdd} - v(win_{role})"]
        lines.append(hold_line(f"win_{role}_b", b, f"v(win_{role}_b)", HOLD))
        lines.append(hold_line(f"win_{role}_bb", bb, f"v(win_{role})", HOLD))
    return lines


def start_alters(fine, n, vdd, supply):
    """Alter lines that set the holds for a run of fine word F at ratio n and turn them on. supply is the
    start (vp, vn) of the stage supplies."""
    vp, vn = supply
    if not (0 < vn < vp < vdd):
        raise ValueError(f"stage supply start {vp:.4g} V and {vn:.4g} V lies outside 0 to {vdd} V")
    lines = [f"alter vwin_{role} dc = {vdd if count else 0}" for role, count in window_counts(fine, n).items()]
    lines += [f"alter vstart_p dc = {vp:.6g}", f"alter vstart_n dc = {vn:.6g}", f"alter v{HOLD} dc = 1"]
    return lines


def release_holds(control):
    """Control lines of a run with the holds let go after the first step. The run must begin with a stop
    on time alone and its tran line."""
    control = list(control)
    if len(control) < 2 or not control[0].startswith("stop when time") or not control[1].startswith("tran "):
        raise ValueError(f"the run does not begin with a stop on time and its tran line: {control[:2]}")
    return control[:2] + [f"alter v{HOLD} dc = 0"] + control[2:]
