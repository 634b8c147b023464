"""Magic's extracted netlist of a drawn cell with its shorted dummies removed.

A device whose terminals all sit on one net carries no current and changes no figure, but the
simulator still evaluates it at every time point. The capacitors and every other device are kept
as extracted, fingers included.
"""
import sys
from pathlib import Path


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def terminals(line):
    """The nets of one element line: an X line's words before its model, a C or R line's two."""
    words = line.split()
    kind = words[0][0].upper()
    if kind == "X":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise NetlistError(f"no nets and model in: {line}")
        return plain[:-1]
    if kind in "CRM":
        if len(words) < 4:
            raise NetlistError(f"too few fields in: {line}")
        return words[1:3] if kind in "CR" else words[1:5]
    raise NetlistError(f"element kind {kind} is not expected in an extracted cell: {line}")


def drop_dummies(text):
    """The netlist without its shorted devices, and how many were dropped."""
    kept, dropped, inside = [], 0, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = False
        elif inside and words and not head.startswith("*"):
            nets = terminals(line)
            if len({net.lower() for net in nets}) == 1:
                dropped += 1
                continue
        kept.append(line)
    if inside:
        raise NetlistError("the subcircuit has no .ends")
    if not any(line.lower().startswith(".subckt") for line in kept):
        raise NetlistError("no subcircuit in the netlist")
    return "\n".join(kept) + "\n", dropped


def main(source, target):
    text, dropped = drop_dummies(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    header = (f"* Written by layout/drop_dummies.py from {source}: Magic's extraction less its "
              f"{dropped} shorted devices\n")
    Path(target).write_text(header + text)
    print(f"{target}: {dropped} shorted devices dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: drop_dummies.py EXTRACTED.spice OUTPUT.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, NetlistError) as error:
        sys.exit(f"drop_dummies: {error}")
