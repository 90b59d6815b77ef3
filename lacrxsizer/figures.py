from dataclasses import dataclass

THESIS = 'the thesis on simple integrated CMOS optical receivers'
OURS = 'our derivation, doc/size.md'


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    unit: str
    equation: str
    source: str

    def scaled(self, factor, unit):
        return Figure(self.name, self.value * factor, unit, self.equation, self.source)


def thesis(section):
    return f'{THESIS}, {section}'


def ours(section):
    return f'{OURS}, section "{section}"'
