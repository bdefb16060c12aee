from jambit.core import ngspice


class FakeSession:
    """Stands in for ngspice.Session; answer(commands, names) gives values and tables."""

    answer = None

    def __init__(self, title, header, netlist, folder, continuation=True):
        self.folder = folder

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def send(self, commands, names=(), vectors=None):
        values, tables = type(self).answer(commands, names)
        return ngspice.Result(values, tables, self.folder, "")

    def close(self):
        pass
