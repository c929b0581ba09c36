"""Mirror-pair table of sc1's wiring capacitance on the summing nodes: mirror_pairs.py [EXTRACTED]"""
import re
import sys

SUMMING = (("cap", "can"), ("sump", "sumn"))

# p-side nets and their n-side mirrors; a net not listed is its own mirror
PAIRS = {
    "tp": "tn", "bp": "bn", "cap": "can", "cbp": "cbn", "dp": "dn", "sump": "sumn",
    "outp": "outn", "vinp": "vinn", "g_inp": "g_in", "sel_p": "sel_n", "nsel_p": "nsel_n",
    "a_p": "a_n", "na_p": "na_n",
}
MIRROR = {**PAIRS, **{n: p for p, n in PAIRS.items()}}

# the bottom plates of Cs1 step together at the reset's release
TOGETHER = ("bp", "bn")


def read_wiring(path):
    coupling = {}
    pattern = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)")
    with open(path) as handle:
        for line in handle:
            if not line.startswith("Cw"):
                continue
            match = pattern.match(line)
            if not match:
                sys.exit(f"unparsed wiring capacitor: {line.strip()}")
            a, b, value = match.groups()
            key = frozenset((a, b))
            coupling[key] = coupling.get(key, 0.0) + float(value) * 1e15
    if not coupling:
        sys.exit(f"no wiring capacitors in {path}")
    return coupling


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sc1.spice"
    coupling = read_wiring(path)

    def cap(a, b):
        return coupling.get(frozenset((a, b)), 0.0)

    for p_node, n_node in SUMMING:
        others = set()
        for key in coupling:
            if p_node in key or n_node in key:
                others |= key
        rows = []
        for net in sorted(others - {p_node, n_node}):
            mirror = MIRROR.get(net, net)
            if max(cap(p_node, net), cap(n_node, mirror)) < 0.005:
                continue
            rows.append((net, mirror, cap(p_node, net), cap(n_node, mirror)))
        rows.sort(key=lambda row: -max(row[2], row[3]))

        print(f"{p_node}-X against {n_node}-mirror(X), fF")
        print(f"{'X':>10} {'mirror':>10} {p_node:>8} {n_node:>8} {'diff':>8}")
        for net, mirror, p_value, n_value in rows:
            print(f"{net:>10} {mirror:>10} {p_value:8.2f} {n_value:8.2f} {p_value - n_value:8.2f}")
        p_sum = sum(cap(p_node, net) for net in TOGETHER)
        n_sum = sum(cap(n_node, net) for net in TOGETHER)
        label = "+".join(TOGETHER)
        print(f"{label:>10} {label:>10} {p_sum:8.2f} {n_sum:8.2f} {p_sum - n_sum:8.2f}")
        print(f"{p_node}-{n_node} {cap(p_node, n_node):.2f} fF")
        print()


if __name__ == "__main__":
    main()
