MODEL_BIN_WIDTH = 1010.0  # um, where the kit's MOS bins end


def subcircuits(text: str) -> dict[str, list[list[str]]]:
    """Each subcircuit's words by name: its port list first, then one list per instance line."""
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            bodies[name] = [words[2:]]
        elif words[0] == ".ends":
            name = None
        elif name:
            bodies[name].append(words)
    return bodies


def flatten(text: str, top: str) -> list[dict]:
    """Kit devices of a subcircuit with every level below it opened, names in lower case.

    A net inside an instance is named by the instance path, for example xmn1/mid, and a
    device keeps its model, its terminal nets in order and its W and L.
    """
    bodies = subcircuits(text.lower())
    devices = []

    def walk(name: str, nets: dict[str, str], path: str) -> None:
        ports, *lines = bodies[name]
        for words in lines:
            parameters = {key: float(value) for key, value in
                          (word.split("=", 1) for word in words if "=" in word)}
            plain = [word for word in words if "=" not in word]
            instance, *terminals, model = plain
            named = [nets.get(net, f"{path}{net}") for net in terminals]
            if model in bodies:
                walk(model, dict(zip(bodies[model][0], named)), f"{path}{instance}/")
            else:
                devices.append({"path": f"{path}{instance}", "model": model, "nets": tuple(named),
                                "w": parameters.get("w"), "l": parameters.get("l")})

    walk(top.lower(), {port: port for port in bodies[top.lower()][0]}, "")
    return devices
