* sine carrier on V1, 100 kHz, 1.8 V +-0.2 V per side (same swing as the square carrier)
V1P v1p 0 sin(1.8 0.2 100k)
V1N v1n 0 sin(1.8 -0.2 100k)
