#!/usr/bin/env python3
"""Print the matrix that turns 13 PRBS13Q MSBs into the full PRBS13 state (rows for prbs13q.sv)."""

import sys

TAPS = (12, 11, 1, 0)  # x^13 + x^12 + x^2 + x + 1, state bit 0 newest
WIDTH = 13


def step(state):
    bit = 0
    for tap in TAPS:
        bit ^= (state >> tap) & 1
    return ((state << 1) | bit) & ((1 << WIDTH) - 1), bit


def period():
    state, count = 1, 0
    while True:
        state, _ = step(state)
        count += 1
        if state == 1:
            return count


def solve():
    # Each bit is a vector over the 13 oldest bits b(0)..b(12); b(n) for n < 13 is a unit vector.
    bits = [1 << n for n in range(WIDTH)]
    while len(bits) < 26:
        n = len(bits)
        bits.append(bits[n - 13] ^ bits[n - 12] ^ bits[n - 2] ^ bits[n - 1])

    # MSB state after symbol t: bit j holds b(24 - 2j); full state: bit r holds b(25 - r)
    msb_rows = [bits[24 - 2 * j] for j in range(WIDTH)]
    full_rows = [bits[25 - r] for r in range(WIDTH)]

    # invert the MSB map by Gauss-Jordan elimination over GF(2)
    rows = [(msb_rows[j], 1 << j) for j in range(WIDTH)]
    for col in range(WIDTH):
        pivot = next(i for i in range(col, WIDTH) if (rows[i][0] >> col) & 1)
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for i in range(WIDTH):
            if i != col and (rows[i][0] >> col) & 1:
                rows[i] = (rows[i][0] ^ rows[col][0], rows[i][1] ^ rows[col][1])
    inverse = [rows[col][1] for col in range(WIDTH)]  # base bit col = XOR of MSB bits in mask

    result = []
    for r in range(WIDTH):
        mask = 0
        for col in range(WIDTH):
            if (full_rows[r] >> col) & 1:
                mask ^= inverse[col]
        result.append(mask)
    return result


def main():
    if period() != 8191:
        sys.exit("prbs13q_seed: polynomial is not primitive")
    for r, mask in enumerate(solve()):
        print(f"        13'h{mask:04x}{',' if r < WIDTH - 1 else ''}")


if __name__ == "__main__":
    main()
