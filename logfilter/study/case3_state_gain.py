"""State gains of the leapfrog (second review, case 3)

    python3 logfilter/study/case3_state_gain.py

Gain from the input to each state of the ladder that logfilter/synth/design.toml describes,
with the g-values and the state space of the synthesis (ripple edge at 1 rad/s, every state
equal to the input at DC), and the largest gain of state 2 in the passband.
"""
import os
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "logfilter", "synth"))
import ladder  # noqa: E402


def main():
    with open(os.path.join(ROOT, "logfilter", "synth", "design.toml"), "rb") as f:
        proto = tomllib.load(f)["prototype"]
    g, g_load = ladder.g_values(proto["order"], proto["ripple_db"])
    a, b, _ = ladder.state_space(g, g_load, proto["ripple_db"])
    print("g-values: " + ", ".join(f"{x:.4f}" for x in g), flush=True)

    def states(w):
        return np.linalg.solve(1j * w * np.eye(len(g)) - a, b)

    for w in (0.0, 0.5, 0.93, 1.0):
        print(f"w = {w:.2f}: |x| = " + ", ".join(f"{v:.3f}" for v in abs(states(w))))

    # sweep the passband for state 2
    ws = np.linspace(0.0, 1.0, 2001)
    g2 = [abs(states(w))[1] for w in ws]
    k = int(np.argmax(g2))
    print(f"largest gain of state 2 in the passband: {g2[k]:.3f} at w = {ws[k]:.3f}")
    print(f"state 2 swing at full scale (input peak Iref/2): {g2[k] / 2:.3f} Iref")


if __name__ == "__main__":
    main()
