"""Second review, case 3: gain from the input to each state of the 3rd-order, 1 dB
Chebyshev leapfrog (doubly terminated ladder, shunt C1, series L2, shunt C3, 1 ohm ends),
scaled so that every state equals the input at DC. Prints the state gains at a few
frequencies (rad/s, ripple edge at 1) and the largest gain of state 2 in the passband.
    python3 doc/cases/case3_state_gain.py
"""
import numpy as np

G1 = G3 = 2.0237   # tabulated g-values, 1 dB ripple, N = 3
G2 = 0.9941


def states(w):
    a = np.array([[-1 / G1, -1 / G1, 0], [1 / G2, 0, -1 / G2], [0, 1 / G3, -1 / G3]], dtype=complex)
    b = np.array([1 / G1, 0, 0])
    return np.linalg.solve(1j * w * np.eye(3) - a, b) / 0.5   # DC: every state equals the input


for w in (0.0, 0.5, 0.93, 1.0):
    print(f"w = {w:.2f}: |x1|, |x2|, |x3| = " + ", ".join(f"{v:.3f}" for v in abs(states(w))))
ws = np.linspace(0.0, 1.0, 2001)
g2 = [abs(states(w))[1] for w in ws]
k = int(np.argmax(g2))
print(f"largest gain of state 2 in the passband: {g2[k]:.3f} at w = {ws[k]:.3f}")
print(f"state 2 swing at full scale (input peak Iref/2): {g2[k] / 2:.3f} Iref")
