# Transient stall with the KLU solver

## What failed

The code sweep at tt stopped making progress at CTLE code 3, feedback code 1: the front-end run
had used 13 CPU minutes and still sat near time zero, while codes 0 to 2 had taken 10 to 45 s
and the same deck at ss_hot and ff_cold ran in seconds. A copy of the deck cut to 1 ns of
transient did not finish in 300 s.

## Cause

The decks asked for the KLU solver (`.options klu`), which had loaded one earlier lane run
about 16 % faster. With KLU the operating point at that code needed dynamic gmin stepping and
the transient then shrank its step without end. The same 1 ns deck with the default sparse
solver finished in 0.9 s.

## Fix

The lane and front-end decks use ngspice's default solver. The lane's CPU budget is held by
running the pairing check inside the main lane run instead.
