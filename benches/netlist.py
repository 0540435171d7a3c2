"""SPICE netlist text: logical lines and subcircuit bodies, for benches that build decks from the cells."""


def logical_lines(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    """The .subckt line's ports and the body lines of subcircuit name."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            ports = [token for token in tokens[2:] if "=" not in token]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"no subcircuit {name}")


def instance_model(tokens):
    """The subcircuit that an x instance line calls (parameters come after it)."""
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1].lower()
