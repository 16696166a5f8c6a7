# Synthetic cell for tests/test_envelope.py, lengths in um
# Each shape is a rectangle [left, bottom, right, top] on a kit layer.

name = "probe"
width = 1.92
height = 3.78

[shapes]
Activ = [[0.00, -0.15, 1.92, 0.15], [0.00, 3.63, 1.92, 3.93], [0.30, 0.59, 1.70, 1.33]]
GatPoly = [[0.64, 0.41, 0.77, 3.36]]
Cont = [[0.16, -0.08, 0.32, 0.08], [1.60, -0.08, 1.76, 0.08], [0.16, 3.70, 0.32, 3.86],
        [0.37, 0.67, 0.53, 0.83]]
pSD = [[-0.07, -0.18, 1.99, 0.18], [-0.16, 1.76, 1.99, 3.60]]
NWell = [[-0.24, 1.75, 2.22, 4.17]]
Metal1 = [[0.00, -0.22, 1.92, 0.22], [0.00, 3.56, 1.92, 4.00], [0.20, 1.00, 0.60, 1.40]]
Via1 = [[0.90, 1.60, 1.09, 1.79]]
Metal2 = [[0.85, 1.50, 1.40, 1.90]]

# least distance from each edge outside the rails, in um
[expected.left]
Activ = 0.30
GatPoly = 0.64
Cont = 0.37
pSD = -0.16
NWell = -0.24
Metal1 = 0.20
Via1 = 0.90
Metal2 = 0.85

[expected.right]
Activ = 0.22
GatPoly = 1.15
Cont = 1.39
pSD = -0.07
NWell = -0.30
Metal1 = 1.32
Via1 = 0.83
Metal2 = 0.52

# rail y extents, in um
[expected.rails]
Activ = [[-0.15, 0.15], [3.63, 3.93]]
Cont = [[-0.08, 0.08], [3.70, 3.86]]
pSD = [[-0.18, 0.18]]
Metal1 = [[-0.22, 0.22], [3.56, 4.00]]
