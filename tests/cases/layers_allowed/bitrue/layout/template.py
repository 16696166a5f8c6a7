# Row template

from bitrue.rules import PITCH

HEIGHT = 9 * PITCH
