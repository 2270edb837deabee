import re
from pathlib import Path

KIT_DEVICES = {"sg13_hv_nmos": "dgsb", "sg13_hv_pmos": "dgsb", "sg13_lv_nmos": "dgsb", "sg13_lv_pmos": "dgsb",
               "rhigh": ["1", "2", "bn"], "rppd": ["1", "2", "bn"], "rsil": ["1", "2", "bn"], "cap_cmim": ["plus", "minus"]}


class NetlistError(ValueError):
    pass


def cards(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    joined = []
    for line in text.lower().splitlines():
        line = re.split(r"\s\$|;", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(paths):
    """{name: (ports, body cards)}; the first definition of a name wins, as in ngspice."""
    found = {}
    for path in paths:
        current = None
        if not Path(path).is_file():
            raise NetlistError(f"{path}: no such file")
        for card in cards(Path(path).read_text(errors="replace")):
            words = card.split()
            if words[0] == ".subckt":
                current = (words[1], [word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                found.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None:
                current[2].append(words)
    return found


def flatten(circuits, cell, instance, nets):
    """[(device path, model, {terminal: net})] under one instance of cell."""
    if cell not in circuits:
        raise NetlistError(f"no .subckt {cell}")
    ports, body = circuits[cell]
    if len(ports) != len(nets):
        raise NetlistError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))

    def net(name):
        return "0" if name in ("0", "gnd") else mapping.get(name, f"{instance}.{name}")

    devices = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model, connected = positional[-1], [net(word) for word in positional[:-1]]
        path = f"{instance}.{words[0]}"
        if model in KIT_DEVICES:
            terminals = list(KIT_DEVICES[model])
            if len(terminals) != len(connected):
                raise NetlistError(f"{path}: {model} takes {len(terminals)} nets")
            devices.append((path, model, dict(zip(terminals, connected))))
        else:
            devices += flatten(circuits, model, path, connected)
    return devices
