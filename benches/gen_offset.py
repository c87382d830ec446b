#!/usr/bin/env python3
"""Prints the search and level sources of benches/offset.sp, which holds them as generated."""

# four successive approximations, one step each in turn: straight with B present, straight with
# A present, swapped with B present, swapped with A present
TRIALS = 8
FIRST_WEIGHT = 4e-3
FIRST_STEP = 140
STEP = 100
STEPS = 4 * TRIALS

def ns(x):
    return f"{x:g}n"

def pulse_pwl(windows):
    pts = ["0 0"]
    for start, stop, area in sorted(windows):
        amp = area / ((stop - start - 1) * 1e-9)
        pts += [f"{ns(start)} 0", f"{ns(start+1)} {amp:.7g}", f"{ns(stop-1)} {amp:.7g}", f"{ns(stop)} 0"]
    return pts

search = {j: [] for j in range(1, 5)}   # SAR windows, area w
level = {j: [] for j in range(1, 5)}    # env update windows before the search's step, area 1
for k in range(1, STEPS + 1):
    start = FIRST_STEP + (k - 1) * STEP
    j = (k - 1) % 4 + 1
    trial = (k - 1) // 4
    w = FIRST_WEIGHT / 2 ** trial
    level[j].append((start - 18, start - 2, 1.0))
    if j <= 2:
        search[j].append((start + 72, start + 88, w))
    else:
        search[j].append((start + STEP + 2, start + STEP + 38, w))

def wrap(name, node, pts):
    out, line = [], f"{name} {node} 0 PWL("
    for pt in pts:
        if len(line) + len(pt) > 95:
            out.append(line)
            line = "+"
        line += pt if line.endswith("(") else " " + pt
    out.append(line + ")")
    return "\n".join(out)

for j in range(1, 5):
    print(wrap(f"Vsar{j}", f"sar{j}", pulse_pwl(search[j])))
for j in range(1, 5):
    print(wrap(f"Vlev{j}", f"lev{j}", pulse_pwl(level[j])))
print("* end", FIRST_STEP + STEPS * STEP)
