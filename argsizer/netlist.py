"""SPICE text for leaf cells and tiles"""


def bus(name, width):
    return [f"{name}[{index}]" for index in range(width)]


def subckt(name, ports, body):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += body
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def wrap(line, limit=100):
    """Split a long SPICE line into continuation lines."""
    words, lines, current = line.split(), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > limit:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)
