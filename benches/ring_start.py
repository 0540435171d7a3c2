from dco_cells import cell_roles, window_flops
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
        passed = {other for drain, gate, source in _fets(inner) if gate in ("ck", "ckn")
                  for end, other in ((drain, source), (source, drain)) if end == b}
        drivers = []
        for node in passed:
            try:
                drivers.append((node, inverter_input(inner, node)))
            except ValueError:
                continue
        if len(drivers) != 1:
            raise ValueError(f"window flop {flop} has no single master inverter before its slave")
        ab, a = drivers[0]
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
