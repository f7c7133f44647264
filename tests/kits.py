from slatik.layout.kit import load


class SwappedKit:
    """The kit's rules with some values replaced, read as the kit reads them."""

    def __init__(self, **changes):
        kit = load()
        self.name = kit.name
        self.rules = {**kit.rules, **changes}

    rule = type(load()).rule
