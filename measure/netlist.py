def subcircuits(text):
    """Each .subckt's device count and the subcircuits it instantiates."""
    blocks, current = {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            blocks[current] = {"devices": 0, "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise ValueError("an .ends without a .subckt")
            current = None
        elif current is not None and keyword[0] in "nm":
            blocks[current]["devices"] += 1
        elif current is not None and keyword[0] == "x":
            blocks[current]["instances"].append(_instance_of(words))
    if current is not None:
        raise ValueError(f"subcircuit {current} is never closed")
    return blocks


def _instance_of(words):
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def device_count(text, cell):
    """Transistors in one instance of cell, every level flattened."""
    blocks = subcircuits(text)

    def count(name, path):
        if name not in blocks:
            raise ValueError(f"subcircuit {name} is not defined")
        if name in path:
            raise ValueError(f"subcircuit {name} instantiates itself")
        block = blocks[name]
        return block["devices"] + sum(count(child, path + (name,)) for child in block["instances"])

    return count(cell.lower(), ())
