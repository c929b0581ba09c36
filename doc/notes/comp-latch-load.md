# comp: SR latch load shifted the decision

## Symptom

The first comparator decided low for +1 mV and for +10 uV at typical. It decided correctly only at +-0.4 V.

## Cause

The NAND SR latch was driven straight from the StrongARM latch nodes. Its input devices see a Miller capacitance that depends on the state of q and qb, so the two latch nodes carried different loads whenever the previous decision was held. That imbalance acted as an offset of more than 1 mV.

## Fix

Each latch node now drives one small inverter, and the inverters set a NOR SR latch. During the precharge both inverter outputs are low whatever q holds, so the StrongARM sees equal loads at every decision. The nominal offset is now 25 uV, within one step of the staircase bench.

## Run

Comparator transient bench with 1 kOhm sources and 40 fF loads, typical corner, first netlist.
