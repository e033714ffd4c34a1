import re

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "k": 1e9, "meg": 1e12}


def micron(text):
    """A SPICE length in um, such as 96u, 500n or 1e-06."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip("'\"").lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2) is None:
        return value * 1e6
    return value * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_spice(text):
    """Subcircuits by name, each with its ports and instances (nets, model, parameters)."""
    circuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": words[2:], "instances": {}}
            circuits[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            name = words[0][1:]
            assert name not in current["instances"], f"instance {name} appears twice"
            current["instances"][name] = {
                "nets": positional[:-1],
                "model": positional[-1],
                "parameters": {key.lower(): value.strip("'\"") for key, value in parameters.items()},
            }
        else:
            raise ValueError(f"unexpected netlist line: {line!r}")
    return circuits
