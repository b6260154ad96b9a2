"""Subcircuits and devices read from a SPICE netlist (the cells file that signoff writes, the
project's own cell files, the kit's standard-cell library).

A subcircuit is kept as its header's ports and its body lines, continuation lines joined. A MOS
device line is "Xname d g s b model key=value ...", the form that both the schematics and Magic's
extraction write."""
import re


def logical_lines(text):
    """The netlist's lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckts(text):
    """{name: (ports, body lines)} of every .subckt in text; a name defined twice keeps its
    first definition (the kit cells appear once for each block that uses them)."""
    found, name = {}, None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            name = words[1].lower()
            ports = [w for w in words[2:] if "=" not in w]
            body = []
        elif low.startswith(".ends"):
            if name is not None and name not in found:
                found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    return found


def subckt_text(name, ports, body):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"])


class Mos:
    """One MOS device: name, its four nets, its model and its instance parameters (floats)."""

    def __init__(self, name, d, g, s, b, model, params):
        self.name, self.d, self.g, self.s, self.b = name, d, g, s, b
        self.model, self.params = model, params

    @property
    def is_p(self):
        return "pfet" in self.model

    def card(self, name, d, g, s, b):
        """The device again, on other nets, with its own W, L and junction areas."""
        keys = " ".join(f"{k}={v:g}" for k, v in sorted(self.params.items()))
        return f"{name} {d} {g} {s} {b} {self.model} {keys}"

    def __repr__(self):
        return f"Mos({self.name} {self.d} {self.g} {self.s} {self.b} {self.model} {self.params})"


_MOS = re.compile(r"^x\S*\s", re.I)


def mos_devices(body):
    """The sky130 MOS devices of a subcircuit body (X lines whose model is a *fet*)."""
    out = []
    for line in body:
        if not _MOS.match(line):
            continue
        words = line.split()
        nets = [w for w in words[1:] if "=" not in w]
        if len(nets) != 5 or "fet" not in nets[4]:
            continue
        params = {}
        for w in words[1:]:
            if "=" in w:
                k, v = w.split("=", 1)
                params[k.lower()] = float(v.strip("{}"))
        out.append(Mos(words[0], nets[0].lower(), nets[1].lower(), nets[2].lower(),
                       nets[3].lower(), nets[4], params))
    return out
