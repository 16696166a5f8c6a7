# Delay bench

from bitrue import rules
from bitrue.layout.template import HEIGHT

LOAD = HEIGHT * rules.PITCH
