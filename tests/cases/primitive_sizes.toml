# ----------------------------------------------------------------------------
# primitive_sizes.toml   sizes that the primitive sweep signs off
# ----------------------------------------------------------------------------
# Each kind lists its sizes in the order of its parameters (um, and nf as a
# count), optionally followed by the models (nfet, pfet, native). The list is
# fixed. refused holds sizes that the generator must turn down.

# the failing sizes found in the trial, one 0.34 um period of widths at
# L 2.5 in grid steps, then the coarse grid
[moscap]
sizes = [
  [4, 2.5], [0.6, 2.5], [2.3, 2.5], [4.005, 2.5], [4.01, 2.5], [4.015, 2.5],
  [4.02, 2.5], [4.025, 2.5], [4.03, 2.5], [4.035, 2.5], [4.04, 2.5], [4.045, 2.5],
  [4.05, 2.5], [4.055, 2.5], [4.06, 2.5], [4.065, 2.5], [4.07, 2.5], [4.075, 2.5],
  [4.08, 2.5], [4.085, 2.5], [4.09, 2.5], [4.095, 2.5], [4.1, 2.5], [4.105, 2.5],
  [4.11, 2.5], [4.115, 2.5], [4.12, 2.5], [4.125, 2.5], [4.13, 2.5], [4.135, 2.5],
  [4.14, 2.5], [4.145, 2.5], [4.15, 2.5], [4.155, 2.5], [4.16, 2.5], [4.165, 2.5],
  [4.17, 2.5], [4.175, 2.5], [4.18, 2.5], [4.185, 2.5], [4.19, 2.5], [4.195, 2.5],
  [4.2, 2.5], [4.205, 2.5], [4.21, 2.5], [4.215, 2.5], [4.22, 2.5], [4.225, 2.5],
  [4.23, 2.5], [4.235, 2.5], [4.24, 2.5], [4.245, 2.5], [4.25, 2.5], [4.255, 2.5],
  [4.26, 2.5], [4.265, 2.5], [4.27, 2.5], [4.275, 2.5], [4.28, 2.5], [4.285, 2.5],
  [4.29, 2.5], [4.295, 2.5], [4.3, 2.5], [4.305, 2.5], [4.31, 2.5], [4.315, 2.5],
  [4.32, 2.5], [4.325, 2.5], [4.33, 2.5], [4.335, 2.5], [0.42, 0.5], [0.42, 1],
  [0.42, 2], [0.42, 3], [0.42, 4], [0.42, 5], [0.42, 6], [1, 0.5],
  [1, 1], [1, 2], [1, 3], [1, 4], [1, 5], [1, 6],
  [2, 0.5], [2, 1], [2, 2], [2, 3], [2, 4], [2, 5],
  [2, 6], [3, 0.5], [3, 1], [3, 2], [3, 3], [3, 4],
  [3, 5], [3, 6], [4, 0.5], [4, 1], [4, 2], [4, 3],
  [4, 4], [4, 5], [4, 6], [5, 0.5], [5, 1], [5, 2],
  [5, 3], [5, 4], [5, 5], [5, 6], [6, 0.5], [6, 1],
  [6, 2], [6, 3], [6, 4], [6, 5], [6, 6],
]

[cap_pair]
sizes = [
  [0.42, 0.5], [0.42, 1], [0.42, 2], [0.42, 3], [0.42, 4], [0.42, 5],
  [0.42, 6], [1, 0.5], [1, 1], [1, 2], [1, 3], [1, 4],
  [1, 5], [1, 6], [2, 0.5], [2, 1], [2, 2], [2, 3],
  [2, 4], [2, 5], [2, 6], [3, 0.5], [3, 1], [3, 2],
  [3, 3], [3, 4], [3, 5], [3, 6], [4, 0.5], [4, 1],
  [4, 2], [4, 3], [4, 4], [4, 5], [4, 6], [5, 0.5],
  [5, 1], [5, 2], [5, 3], [5, 4], [5, 5], [5, 6],
  [6, 0.5], [6, 1], [6, 2], [6, 3], [6, 4], [6, 5],
  [6, 6],
]

# the failing sizes of the trial, one 0.34 um period of widths at L 1, the grid
[switch_pair]
sizes = [
  [0.6, 1], [0.6, 2], [1, 0.5], [1.02, 1], [1.725, 1], [2.72, 1],
  [0.42, 1], [0.425, 1], [0.43, 1], [0.435, 1], [0.44, 1], [0.445, 1],
  [0.45, 1], [0.455, 1], [0.46, 1], [0.465, 1], [0.47, 1], [0.475, 1],
  [0.48, 1], [0.485, 1], [0.49, 1], [0.495, 1], [0.5, 1], [0.505, 1],
  [0.51, 1], [0.515, 1], [0.52, 1], [0.525, 1], [0.53, 1], [0.535, 1],
  [0.54, 1], [0.545, 1], [0.55, 1], [0.555, 1], [0.56, 1], [0.565, 1],
  [0.57, 1], [0.575, 1], [0.58, 1], [0.585, 1], [0.59, 1], [0.595, 1],
  [0.6, 1], [0.605, 1], [0.61, 1], [0.615, 1], [0.62, 1], [0.625, 1],
  [0.63, 1], [0.635, 1], [0.64, 1], [0.645, 1], [0.65, 1], [0.655, 1],
  [0.66, 1], [0.665, 1], [0.67, 1], [0.675, 1], [0.68, 1], [0.685, 1],
  [0.69, 1], [0.695, 1], [0.7, 1], [0.705, 1], [0.71, 1], [0.715, 1],
  [0.72, 1], [0.725, 1], [0.73, 1], [0.735, 1], [0.74, 1], [0.745, 1],
  [0.75, 1], [0.755, 1], [0.76, 1], [0.42, 0.5], [0.42, 1], [0.42, 2],
  [0.42, 3], [0.42, 4], [0.42, 5], [0.42, 6], [1, 0.5], [1, 1],
  [1, 2], [1, 3], [1, 4], [1, 5], [1, 6], [2, 0.5],
  [2, 1], [2, 2], [2, 3], [2, 4], [2, 5], [2, 6],
  [3, 0.5], [3, 1], [3, 2], [3, 3], [3, 4], [3, 5],
  [3, 6], [4, 0.5], [4, 1], [4, 2], [4, 3], [4, 4],
  [4, 5], [4, 6], [5, 0.5], [5, 1], [5, 2], [5, 3],
  [5, 4], [5, 5], [5, 6], [6, 0.5], [6, 1], [6, 2],
  [6, 3], [6, 4], [6, 5], [6, 6],
]

# unequal widths in both orders, and native devices on either side
[series_pair]
sizes = [
  [0.42, 0.5, 1, 0.5], [0.42, 0.5, 2, 0.5], [0.42, 0.5, 4, 0.5], [0.42, 0.5, 6, 0.5],
  [1, 0.5, 0.42, 0.5], [1, 0.5, 2, 0.5], [1, 0.5, 4, 0.5], [1, 0.5, 6, 0.5],
  [2, 0.5, 0.42, 0.5], [2, 0.5, 1, 0.5], [2, 0.5, 4, 0.5], [2, 0.5, 6, 0.5],
  [4, 0.5, 0.42, 0.5], [4, 0.5, 1, 0.5], [4, 0.5, 2, 0.5], [4, 0.5, 6, 0.5],
  [6, 0.5, 0.42, 0.5], [6, 0.5, 1, 0.5], [6, 0.5, 2, 0.5], [6, 0.5, 4, 0.5],
  [0.42, 1, 1, 1], [0.42, 1, 2, 1], [0.42, 1, 4, 1], [0.42, 1, 6, 1],
  [1, 1, 0.42, 1], [1, 1, 2, 1], [1, 1, 4, 1], [1, 1, 6, 1],
  [2, 1, 0.42, 1], [2, 1, 1, 1], [2, 1, 4, 1], [2, 1, 6, 1],
  [4, 1, 0.42, 1], [4, 1, 1, 1], [4, 1, 2, 1], [4, 1, 6, 1],
  [6, 1, 0.42, 1], [6, 1, 1, 1], [6, 1, 2, 1], [6, 1, 4, 1],
  [0.42, 0.5, 0.42, 1, "nfet", "native"], [0.42, 1, 0.42, 0.5, "native", "nfet"], [1.5, 1, 0.42, 2, "native", "nfet"], [0.42, 2, 1.5, 1, "nfet", "native"],
  [1.5, 0.6, 0.42, 1, "nfet", "native"], [0.42, 1, 0.42, 1, "native", "native"],
]

[sf_stack]
sizes = [
  [0.42, 0.6, 0.42, 2], [0.42, 0.6, 1, 2], [0.42, 0.6, 2, 2], [0.42, 0.6, 4, 2],
  [0.42, 0.6, 6, 2], [1, 0.6, 0.42, 2], [1, 0.6, 1, 2], [1, 0.6, 2, 2],
  [1, 0.6, 4, 2], [1, 0.6, 6, 2], [2, 0.6, 0.42, 2], [2, 0.6, 1, 2],
  [2, 0.6, 2, 2], [2, 0.6, 4, 2], [2, 0.6, 6, 2], [4, 0.6, 0.42, 2],
  [4, 0.6, 1, 2], [4, 0.6, 2, 2], [4, 0.6, 4, 2], [4, 0.6, 6, 2],
  [6, 0.6, 0.42, 2], [6, 0.6, 1, 2], [6, 0.6, 2, 2], [6, 0.6, 4, 2],
  [6, 0.6, 6, 2],
]

# nf 1 and 3 are refused, because the array puts a source at both ends. The
# first sizes failed li.3 before the dummies kept their li on the diffusion:
# one found by the period test, four by size_draw with seed 3.
[fingers_n]
sizes = [
  [0.6, 0.5, 4], [0.61, 0.5, 2], [1.97, 5.855, 8], [4.01, 5.965, 8], [2.99, 5.17, 6],
  [2.315, 3.7, 6], [0.42, 0.5, 2], [0.42, 0.5, 4], [0.42, 1, 2], [0.42, 1, 4], [0.42, 2, 2],
  [0.42, 2, 4], [0.42, 3, 2], [0.42, 3, 4], [0.42, 4, 2], [0.42, 4, 4], [0.42, 5, 2],
  [0.42, 5, 4], [0.42, 6, 2], [0.42, 6, 4], [1, 0.5, 2], [1, 0.5, 4], [1, 1, 2],
  [1, 1, 4], [1, 2, 2], [1, 2, 4], [1, 3, 2], [1, 3, 4], [1, 4, 2],
  [1, 4, 4], [1, 5, 2], [1, 5, 4], [1, 6, 2], [1, 6, 4], [2, 0.5, 2],
  [2, 0.5, 4], [2, 1, 2], [2, 1, 4], [2, 2, 2], [2, 2, 4], [2, 3, 2],
  [2, 3, 4], [2, 4, 2], [2, 4, 4], [2, 5, 2], [2, 5, 4], [2, 6, 2],
  [2, 6, 4], [3, 0.5, 2], [3, 0.5, 4], [3, 1, 2], [3, 1, 4], [3, 2, 2],
  [3, 2, 4], [3, 3, 2], [3, 3, 4], [3, 4, 2], [3, 4, 4], [3, 5, 2],
  [3, 5, 4], [3, 6, 2], [3, 6, 4], [4, 0.5, 2], [4, 0.5, 4], [4, 1, 2],
  [4, 1, 4], [4, 2, 2], [4, 2, 4], [4, 3, 2], [4, 3, 4], [4, 4, 2],
  [4, 4, 4], [4, 5, 2], [4, 5, 4], [4, 6, 2], [4, 6, 4], [5, 0.5, 2],
  [5, 0.5, 4], [5, 1, 2], [5, 1, 4], [5, 2, 2], [5, 2, 4], [5, 3, 2],
  [5, 3, 4], [5, 4, 2], [5, 4, 4], [5, 5, 2], [5, 5, 4], [5, 6, 2],
  [5, 6, 4], [6, 0.5, 2], [6, 0.5, 4], [6, 1, 2], [6, 1, 4], [6, 2, 2],
  [6, 2, 4], [6, 3, 2], [6, 3, 4], [6, 4, 2], [6, 4, 4], [6, 5, 2],
  [6, 5, 4], [6, 6, 2], [6, 6, 4],
]
refused = [[1, 0.5, 1], [1, 0.5, 3]]

[fingers_p]
sizes = [
  [0.61, 0.5, 2], [1.97, 5.855, 8], [4.01, 5.965, 8], [2.99, 5.17, 6], [2.315, 3.7, 6],
  [0.42, 0.5, 2], [0.42, 0.5, 4], [0.42, 1, 2], [0.42, 1, 4], [0.42, 2, 2], [0.42, 2, 4],
  [0.42, 3, 2], [0.42, 3, 4], [0.42, 4, 2], [0.42, 4, 4], [0.42, 5, 2], [0.42, 5, 4],
  [0.42, 6, 2], [0.42, 6, 4], [1, 0.5, 2], [1, 0.5, 4], [1, 1, 2], [1, 1, 4],
  [1, 2, 2], [1, 2, 4], [1, 3, 2], [1, 3, 4], [1, 4, 2], [1, 4, 4],
  [1, 5, 2], [1, 5, 4], [1, 6, 2], [1, 6, 4], [2, 0.5, 2], [2, 0.5, 4],
  [2, 1, 2], [2, 1, 4], [2, 2, 2], [2, 2, 4], [2, 3, 2], [2, 3, 4],
  [2, 4, 2], [2, 4, 4], [2, 5, 2], [2, 5, 4], [2, 6, 2], [2, 6, 4],
  [3, 0.5, 2], [3, 0.5, 4], [3, 1, 2], [3, 1, 4], [3, 2, 2], [3, 2, 4],
  [3, 3, 2], [3, 3, 4], [3, 4, 2], [3, 4, 4], [3, 5, 2], [3, 5, 4],
  [3, 6, 2], [3, 6, 4], [4, 0.5, 2], [4, 0.5, 4], [4, 1, 2], [4, 1, 4],
  [4, 2, 2], [4, 2, 4], [4, 3, 2], [4, 3, 4], [4, 4, 2], [4, 4, 4],
  [4, 5, 2], [4, 5, 4], [4, 6, 2], [4, 6, 4], [5, 0.5, 2], [5, 0.5, 4],
  [5, 1, 2], [5, 1, 4], [5, 2, 2], [5, 2, 4], [5, 3, 2], [5, 3, 4],
  [5, 4, 2], [5, 4, 4], [5, 5, 2], [5, 5, 4], [5, 6, 2], [5, 6, 4],
  [6, 0.5, 2], [6, 0.5, 4], [6, 1, 2], [6, 1, 4], [6, 2, 2], [6, 2, 4],
  [6, 3, 2], [6, 3, 4], [6, 4, 2], [6, 4, 4], [6, 5, 2], [6, 5, 4],
  [6, 6, 2], [6, 6, 4],
]
refused = [[1, 0.5, 1], [1, 0.5, 3]]

[nmos]
sizes = [
  [0.89, 0.5], [0.42, 0.5], [0.42, 1], [0.42, 2], [0.42, 3], [0.42, 4],
  [0.42, 5], [0.42, 6], [1, 0.5], [1, 1], [1, 2], [1, 3],
  [1, 4], [1, 5], [1, 6], [2, 0.5], [2, 1], [2, 2],
  [2, 3], [2, 4], [2, 5], [2, 6], [3, 0.5], [3, 1],
  [3, 2], [3, 3], [3, 4], [3, 5], [3, 6], [4, 0.5],
  [4, 1], [4, 2], [4, 3], [4, 4], [4, 5], [4, 6],
  [5, 0.5], [5, 1], [5, 2], [5, 3], [5, 4], [5, 5],
  [5, 6], [6, 0.5], [6, 1], [6, 2], [6, 3], [6, 4],
  [6, 5], [6, 6],
]

# width and height of the island
[photodiode]
refused = [[0.29, 0.37], [0.325, 1]]
sizes = [
  [0.33, 0.37], [0.5, 0.5], [0.5, 1], [0.5, 2], [0.5, 4], [0.5, 8],
  [1, 0.5], [1, 1], [1, 2], [1, 4], [1, 8], [2, 0.5],
  [2, 1], [2, 2], [2, 4], [2, 8], [4, 0.5], [4, 1],
  [4, 2], [4, 4], [4, 8], [8, 0.5], [8, 1], [8, 2],
  [8, 4], [8, 8],
]

# width and length of each segment
[strap]
sizes = [
  [0.14, 2], [0.14, 5], [0.14, 10], [0.14, 20], [0.5, 2], [0.5, 5],
  [0.5, 10], [0.5, 20], [1, 2], [1, 5], [1, 10], [1, 20],
  [2, 2], [2, 5], [2, 10], [2, 20], [4, 5], [4, 10],
  [4, 20], [6, 10], [6, 20],
]
