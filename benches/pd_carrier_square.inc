* square carrier on V1, 100 kHz, 1.6..2.0 V per side, 10 ns edges
V1P v1p 0 pulse(1.6 2.0 0 10n 10n 4.99u 10u)
V1N v1n 0 pulse(2.0 1.6 0 10n 10n 4.99u 10u)
