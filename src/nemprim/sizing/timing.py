"""Control timing of the slice's write and read cycles, in ns from the start of a cycle.

Every bench and the datasheet take the word line pulse from here. The write cycle follows the
architecture's table: precharge off with the data applied, word line and ODEN up, SEL raised once a
nominal cell has flipped, then everything down in order after T_WL. The detector closes its sense
window itself, after its timer, and SEL's pulse only bounds that window (doc/sizing.rst, Timing).
"""

from dataclasses import dataclass

EDGE = 0.05


@dataclass(frozen=True)
class Timing:
    setup: float = 0.5
    wordline_delay: float = 0.5
    wordline_pulse: float = 5.0
    sense_delay: float = 0.4
    sense_window: float = 4.2
    release: float = 0.1
    precharge: float = 1.0
    amplifier_delay: float = 1.0

    @property
    def precharge_off(self):
        return self.setup

    @property
    def boost_on(self):
        """ODEN rises with the precharge release, so that VDDH has settled at MPD's clamp before SEL."""
        return self.precharge_off

    @property
    def wordline_on(self):
        return self.precharge_off + self.wordline_delay

    @property
    def wordline_off(self):
        return self.wordline_on + self.wordline_pulse

    @property
    def select_on(self):
        return self.wordline_on + self.sense_delay

    @property
    def select_off(self):
        return self.select_on + self.sense_window

    @property
    def controls_off(self):
        return self.wordline_off + self.release

    @property
    def precharge_on(self):
        return self.controls_off + self.release

    @property
    def amplifier_on(self):
        return self.wordline_on + self.amplifier_delay

    @property
    def cycle(self):
        """The array cycle, from one precharge release to the next: the setup, the word line's delay
        and pulse, the releases and the precharge (design review S4)."""
        return self.precharge_on + self.precharge

    def rows(self):
        """The write and read cycle as (step, event, time in ns) rows."""
        return [
            ("1", "PCH_B rises, WREN, D and COL applied, ODEN rises", self.precharge_off),
            ("2", "WL rises to VWL", self.wordline_on),
            ("4", "SEL rises", self.select_on),
            ("4", "SEL falls", self.select_off),
            ("7", "WL falls", self.wordline_off),
            ("7", "ODEN, WREN and COL fall", self.controls_off),
            ("7", "PCH_B falls", self.precharge_on),
            ("read", "SAE rises", self.amplifier_on),
            ("read", "SAE falls with the controls", self.controls_off),
        ]


TIMING = Timing()
