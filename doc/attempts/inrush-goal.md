# Inrush goal: the wake's peak supply current within 1.5x of the settled current

Row: inrush_goal (stretch, at most 1.5x; design review D4's goal), wake bench with the rated load
(pdcase 0). The checked row inrush (at most 2x) is met at every corner. Best figure: 1.54x at
ff_cold (CI run of 5c4ef63, extracted); the other corners 1.00-1.13x.

Cause (design notes entry 44, read node by node): at ff_cold the start-up latch lets the core's kick
MK go late (vbq at 124% of its final VSG, the startup bench's kick_release_pct in the same CI run),
because the latch's hold device MSD, an NMOS at VGS = VDD, is 3-4x stronger there than at ss_hot.
The core overshoots to about 1.7x, OUT undershoots, and MP's return of OUT to 0.5 V into the 5 pF
is the peak.

The attempts below are scratch runs on the extraction of 63d9956 (the bias and pdsw changes of
entry 44, before the class-AB bias change of entry 43), all five corners, wake bench; the figure is
the ratio at ff_cold, where the circuit of 63d9956 read 1.68x.

## Attempt 1: the vbp kick MK2 weaker or gone
- MK2 removed: 1.66x, but the wake at ss_cold 0.673 us (0.530 us with MK2 at L=3).
- MK2 at L=2: 1.96x.
- MK2 with 10-40 kOhm in its source: 1.72-1.81x.
Kept: MK2 at L=3 (1.68x on that extraction, 1.54x on 5c4ef63).

## Attempt 2: the core kick MK weaker
- MK longer, or with 10-50 kOhm in its source: vbp then leads the core, 2.1-2.7x.

## Attempt 3: an earlier release (the sense device MSP wider)
- MSP at W=20 or W=24 (from 16): 1.36-1.44x at ff_cold, but the core then creeps up from below and
  the wake takes 0.60-0.73 us at ss_hot and ss_cold (0.48-0.53 us with W=16). The goal would be met
  at the cost of the product's main figure; not kept.

## Attempt 4: other routes
- vbp switched onto vbq during the kick in place of MK2: 1.83-2.22x.
- The cascode-bias branches at twice their current: no gain in the ratio (wake 0.29 us at ff_hot,
  0.53 us at ss_hot).

## What is left
A release threshold that does not follow MSD's NMOS spread over the corners (3-4x between ss_hot and
ff_cold), for example a hold device whose strength tracks the core's current rather than VDD.
