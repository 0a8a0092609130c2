"""The flow's final netlist of cal_ctrl as a SPICE subcircuit of the kit's transistor cells."""
import argparse
import os
import re
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# the subcircuit's ports, in the order of sim/cal_ctrl.spice's d_cosim wrapper
PORTS = ["vddl", "vss", "clk", "en", "cmp", "ok", "pg", "por_n", "run", "eq", "cmpclk",
         "t0", "t1", "t2", "t3", "t4", "t5", "ready"]
SUPPLY = {"VDD": "vddl", "VSS": "vss"}
# the kit cells' outputs; any other pin left out of the netlist is an error
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokens(text):
    """Verilog tokens: escaped identifiers kept whole (without the backslash)."""
    pat = re.compile(r"\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)|(\S)")
    out = []
    for m in pat.finditer(text):
        esc, ident, num, punct = m.groups()
        if esc is not None:
            out.append(("id", esc))
        elif ident is not None:
            out.append(("id", ident))
        elif num is not None:
            out.append(("num", num))
        else:
            out.append(("p", punct))
    return out


class Parser:
    def __init__(self, toks):
        self.t = toks
        self.i = 0

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else (None, None)

    def take(self, want=None):
        if self.i >= len(self.t):
            raise NetlistError("unexpected end of netlist")
        tok = self.t[self.i]
        if want is not None and tok[1] != want:
            raise NetlistError(f"expected {want!r}, found {tok[1]!r}")
        self.i += 1
        return tok

    def until(self, stop):
        out = []
        while self.peek()[1] != stop:
            out.append(self.take())
        self.take(stop)
        return out

    def net(self):
        """A net reference: name, or name[bit]."""
        kind, name = self.take()
        if kind != "id":
            raise NetlistError(f"not a net: {name!r}")
        if self.peek()[1] == "[":
            self.take("[")
            _, bit = self.take()
            self.take("]")
            return f"{name}[{bit}]"
        return name


def parse(text, module="cal_ctrl"):
    """Ports with their widths, instances (cell, name, {pin: net}) and assign aliases."""
    p = Parser(tokens(strip_comments(text)))
    while p.peek()[1] is not None and p.peek()[1] != "module":
        p.take()
    p.take("module")
    if p.take()[1] != module:
        raise NetlistError(f"no module {module}")
    p.until(";")
    ports, insts, assigns = {}, [], []
    while True:
        kind, word = p.peek()
        if word is None:
            raise NetlistError("no endmodule")
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            p.take()
            decl = p.until(";")
            width = 1
            if decl and decl[0][1] == "[":
                msb, lsb = int(decl[1][1]), int(decl[3][1])
                width = (msb, lsb)
                decl = decl[5:]
            if word != "wire":
                for k, name in decl:
                    if k == "id":
                        ports[name] = width
        elif word == "assign":
            p.take()
            lhs = p.net()
            p.take("=")
            if p.peek()[0] == "num":
                raise NetlistError(f"constant assigned to {lhs}: the flow should use a tie cell")
            rhs = p.net()
            p.take(";")
            assigns.append((lhs, rhs))
        elif kind == "id":
            cell = p.take()[1]
            name = p.take()[1]
            p.take("(")
            pins = {}
            while p.peek()[1] != ")":
                p.take(".")
                pin = p.take()[1]
                p.take("(")
                pins[pin] = p.net() if p.peek()[1] != ")" else None
                p.take(")")
                if p.peek()[1] == ",":
                    p.take(",")
            p.take(")")
            p.take(";")
            insts.append((cell, name, pins))
        else:
            raise NetlistError(f"unexpected {word!r}")
    return ports, insts, assigns


def kit_cells(path=CELLS):
    """Each kit cell's pins in order, and whether it holds any device."""
    cells, name = {}, None
    with open(path) as fh:
        for line in fh:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = [words[2:], False]
            elif words[0].lower() == ".ends":
                name = None
            elif name is not None and words[0][0].upper() in "MXRCD":
                cells[name][1] = True
    return cells


def spice_name(net):
    """Port bits t[k] as tk; other names with anything outside [A-Za-z0-9_] as _."""
    m = re.fullmatch(r"t\[(\d)\]", net)
    if m:
        return "t" + m.group(1)
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def to_spice(text, cells, source):
    ports, insts, assigns = parse(text)
    want = [p for p in PORTS if p not in SUPPLY.values()]
    have = []
    for name, width in ports.items():
        if width == 1:
            have.append(name)
        else:
            lo, hi = min(width), max(width)
            have += [f"{name}[{k}]" for k in range(lo, hi + 1)]
    if sorted(spice_name(n) if "[" in n else n for n in have) != sorted(want):
        raise NetlistError(f"ports {sorted(have)} are not cal_ctrl's")

    # assign aliases: one net each, named by the port where there is one
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    portset = set(have)
    for a, b in assigns:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in portset and rb in portset:
            raise NetlistError(f"ports {ra} and {rb} joined")
        if rb in portset:
            ra, rb = rb, ra
        parent[rb] = ra

    def node(n):
        n = find(n)
        if n in portset:
            return spice_name(n) if "[" in n else n
        return spice_name(n)

    lines = [f"* generated by scripts/vlog2spice.py from {source}; do not edit",
             ".subckt cal_ctrl " + " ".join(PORTS)]
    names, dropped, count = {}, 0, 0
    for cell, inst, pins in insts:
        if cell not in cells:
            raise NetlistError(f"{inst}: no kit cell {cell}")
        order, devices = cells[cell]
        if not devices:
            dropped += 1
            continue
        nodes = []
        for pin in order:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            elif pin in pins or pin in OUTPUTS:
                nodes.append(spice_name(f"{inst}.{pin}.open"))
            else:
                raise NetlistError(f"{inst}: pin {pin} of {cell} not in the netlist")
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{inst}: {cell} has no pin {sorted(extra)}")
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        if xname in names:
            raise NetlistError(f"{inst} and {names[xname]} both map to {xname}")
        names[xname] = inst
        lines.append(f"{xname} {' '.join(nodes)} {cell}")
        count += 1
    lines.append(".ends cal_ctrl")
    return "\n".join(lines) + "\n", count, dropped


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netlist", help="the flow's 6_final.v")
    ap.add_argument("out", help="the SPICE subcircuit to write")
    ap.add_argument("--source", help="the netlist's name in the first line (default: as given)")
    args = ap.parse_args(argv)
    with open(args.netlist) as fh:
        text = fh.read()
    try:
        spice, count, dropped = to_spice(text, kit_cells(), args.source or args.netlist)
    except NetlistError as exc:
        print(f"vlog2spice: {exc}", file=sys.stderr)
        return 1
    with open(args.out, "w") as fh:
        fh.write(spice)
    print(f"vlog2spice: {count} cells, {dropped} without devices left out", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
