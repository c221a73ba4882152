"""The column layout of ngspice's wrdata, for the generators of the dc and ac cases."""


def header(names):
    return " " + "".join(f"{name:<16}" for name in names)


def row(values):
    return "".join(f"{value: .8e} " for value in values)


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))
