# pin offsets of the kit's symbols at rotation 0
PINS = {"nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
        "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
PITCH_X, PITCH_Y = 200, 160


def header(title, top, ports):
    """The file's version lines, its title at the top and a pin of every port below it."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} 40 {top} 0 0 0.3 0.3 {{}}"]
    for index, (name, kind) in enumerate(ports):
        lines.append(f"C {{devices/{kind}.sym}} 40 {top + 60 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    return lines


def place(column, row):
    """Centre of a transistor on the device grid."""
    return 300 + PITCH_X * column, -(800 - PITCH_Y * row)


def stub(px, py):
    """A wire away from the symbol and the turn of its label."""
    if py < 0:
        return 0, -20, "1 0"
    if py > 0:
        return 0, 20, "3 0"
    if px < 0:
        return -20, 0, "0 0"
    return 40, 0, "0 1"


def attributes(name, model, w, l):
    return "\n".join([
        f"name={name}", f"W={w:g}", f"L={l:g}", "nf=1", "mult=1",
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"", "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"", "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"", "sa=0 sb=0 sd=0", f"model={model}", "spiceprefix=X"])


def pin_label(x, y, turn, net, label):
    return f"C {{devices/lab_pin.sym}} {x} {y} {turn} {{name=l{label} lab={net}}}"


def wire(start, end, turn, net, label):
    """A wire from start to end with a pin label of its net at the end."""
    return [f"N {min(start[0], end[0])} {min(start[1], end[1])} {max(start[0], end[0])} "
            f"{max(start[1], end[1])} {{lab={net}}}",
            pin_label(end[0], end[1], turn, net, label)]


def transistor(name, model, w, l, terminals, x, y, labels):
    """A kit transistor at x, y with a labelled stub on each of its terminals (D G S B)."""
    kind = "pmos" if model.startswith("pfet") else "nmos"
    lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{attributes(name, model, w, l)}\n}}"]
    for pin, net in zip("DGSB", terminals):
        px, py = PINS[kind][pin]
        dx, dy, turn = stub(px, py)
        start = (x + px, y + py)
        lines += wire(start, (start[0] + dx, start[1] + dy), turn, net, next(labels))
    return lines
