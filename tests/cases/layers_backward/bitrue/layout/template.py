# Row template

from bitrue.rules import PITCH

HEIGHT = 9 * PITCH


def height_for_load():
    from bitrue.timing.delay import LOAD
    return LOAD / PITCH
