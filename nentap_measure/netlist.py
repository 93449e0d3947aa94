import re


class NetlistError(Exception):
    pass


def logical_lines(text):
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def tokens_of(group):
    joined = " ".join([group[0]] + [line[1:] for line in group[1:]])
    joined = re.split(r";|\s\$", joined)[0]
    return re.sub(r"\s*=\s*", "=", joined).split()


def cell_bounds(groups, cell):
    """Indices of the .subckt line of cell and of its own .ends."""
    heads = [[token.lower() for token in tokens_of(group)[:2]] for group in groups]
    starts = [index for index, head in enumerate(heads) if head == [".subckt", cell]]
    if not starts:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    if len(starts) > 1:
        raise NetlistError(f".subckt {cell} is defined {len(starts)} times")
    depth = 0
    for index in range(starts[0], len(groups)):
        keyword = heads[index][0] if heads[index] else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                return starts[0], index
    raise NetlistError(f".subckt {cell} has no .ends")


def nested(groups):
    """(group, tokens, keyword, depth) of each line, depth counting the subcircuits opened inside."""
    depth = 0
    for group in groups:
        tokens = tokens_of(group)
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        yield group, tokens, keyword, depth
