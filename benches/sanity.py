"""The rails check that the DDCC benches append after their analysis (the decks' blocks come from here)."""

NODES = ("a", "b", "fa", "fb", "sa1", "sa2", "sb1", "sb2")
TOP, BOTTOM = 1.6, -0.2       # V, the supply with 0.2 V to spare


def rails_check(instances: list[str]) -> list[str]:
    """Control lines that print rails_ok = 1 when every first-stage node of each instance stayed within the supply."""
    lines = ["* rails check (written by benches/sanity.py): every first-stage node of each",
             "* instance within the supply over the whole run; the kit's xhigh_po model has a",
             "* branch of negative resistance far outside it, and a run that lands there must",
             "* not pass"]
    terms = []
    for instance in instances:
        first, *rest = NODES
        lines += [f"let top_{instance} = vecmax(v({instance}.{first}))",
                  f"let bottom_{instance} = vecmin(v({instance}.{first}))"]
        for node in rest:
            lines += [f"let top_{instance} = max(top_{instance}, vecmax(v({instance}.{node})))",
                      f"let bottom_{instance} = min(bottom_{instance}, vecmin(v({instance}.{node})))"]
        terms.append(f"(top_{instance} lt {TOP:g})*(bottom_{instance} gt {BOTTOM:g})")
    lines += ["let rails_ok = " + "*".join(terms), "print rails_ok"]
    return lines


if __name__ == "__main__":
    import sys
    print("\n".join(rails_check(sys.argv[1:])))
