# Offset storage in basq_buf and basq_buf3

The buffer nulls its offset through an auxiliary input pair (MA1, MA2) whose drains join the main pair's at the folding nodes. The correction is the differential voltage held on two equal MIM capacitors, CAP on AUXP and CAN on AUXN, 200 fF each (600 fF each in basq_buf3). It is stored while AZ is high and is refreshed in every conversion.

## Storage configuration

While AZ is high four transmission gates change state:

| gate | joins | closed while |
|---|---|---|
| SFB | OUT to INN | AZ low |
| SIN | IN to INN | AZ high |
| SAN | OUT to AUXN | AZ high |
| SAP | IN to AUXP | AZ high |

Both main inputs then sit at IN, so the main pair sees no differential signal at the operating level, and its offset, the load mismatch and any systematic offset appear as a current into the folding nodes. OUT drives AUXN, the auxiliary input on the inverting side, and AUXP follows IN. This closes a negative loop through the auxiliary pair alone, which settles with OUT at V_s = IN + V_os gm_m / gm_a. The auxiliary pair then carries exactly the current that cancels the error. When AZ falls, SAN and SAP open on the same edge and the correction stays on the capacitors. SIN opens and SFB closes on that edge too, and the buffer is a plain follower again with a switch in its feedback path and no capacitor in series with INN.

We chose this arrangement for three reasons. The correction cancels the offset at the level where the buffer is used, because the main pair's common mode during storage is the node voltage itself. Both storage switches have OUT or IN on their far side, and in operation OUT equals IN to within the residual, so the two gates inject nearly the same charge when they open and leak nearly the same current during the hold. On equal capacitors that is common mode, which the auxiliary pair rejects. Finally, whatever differential error does land on the capacitors is divided by gm_m / gm_a before it reaches the input. The auxiliary pair runs at low gm/Id (W = 0.42, L = 2, 1.25 uA per side) so that it can take up several sigma of load and pair mismatch without leaving its linear range, and its gm is about a sixth of the main pair's (the two loop gains differ by 16 dB).

The charge that SIN and SAP put on IN when they open lands while the node is still connected to its reference, because the write switches open one clock edge after AZ falls.

## What remains

Solving the storage loop and the follower loop together gives the follower error IN - OUT = (OUT - V_s) / A, where A is the open-loop gain of the main path. The stored level V_s is the node level during the sample phase (VREFP or VREFN) plus the amplified offset, so the error grows with the distance from that level. With A above 96 dB this term is a few microvolts over the span. Beyond it we see:

- the differential part of the charge from SAN and SAP, divided by gm_m / gm_a, which dominates the residual at the storage level (0.023 mV rms over mismatch);
- a change of the main pair's offset with its common mode. A mismatched pair shifts its current split when its tail current or its slope factor moves. The main pair has its body on its source (it needs a deep n-well in layout) and a self-cascoded tail, which brings the error 0.5 V away from the stored level to 0.054 mV rms at typical;
- incomplete settling of the storage loop, whose unity-gain frequency is about 4 MHz (2.9 MHz at ss, 85 C, 1.62 V). After a full-span step of the node at the start of the sample phase the whole residual is at most 0.011 mV at the three corners and 0.031 mV at ss, 85 C, 1.62 V;
- hold leakage, which is common mode to first order. It is inside the figures below, because the bench reads each level up to 1.6 us after storage.

The storage loop's unity-gain frequency is gm_a / gm_m of the follower's by construction, so it stays near 4 MHz rather than 20 MHz. What the storage loop needs is to settle within the sample phase, and it does.

## Figures

From the schematic, basq_buf and basq_buf3 at IN = 0.85, 1.10 and 1.35 V. The buffer_loop bench gives every follower loop a phase margin of 63 degrees or more and a unity-gain frequency of 24 MHz or more, and every storage loop 84 degrees at about 4 MHz (typical, slow_cold, fast_hot). The buf_offset bench gives a residual of at most 0.015 mV at the storage level without mismatch, and a change of at most 0.004 mV across the span (all three corners). With 20 mismatch samples at typical, buf_offset gives at most 0.023 mV rms at the storage level and 0.054 mV rms anywhere on the span (basq_buf stored at 1.35 V and read at 0.85 V). basq_buf3 stays within 0.024 mV rms.

## Drawn sheets

In build/redraw, `netgen -batch lvs "old/basq_buf.spice basq_buf" "new/basq_buf.spice basq_buf" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_basq_buf.out` (Netgen 1.5.321) compares the netlist of commit 397b917 with that of the hand-drawn sheet of basq_buf and ends with "Final result: Circuits match uniquely.", with no property errors.

In build/redraw, `netgen -batch lvs "old/basq_buf3.spice basq_buf3" "new/basq_buf3.spice basq_buf3" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_basq_buf3.out` (Netgen 1.5.321) compares the netlist of commit 397b917 with that of the hand-drawn sheet of basq_buf3 and ends with "Final result: Circuits match uniquely.", with no property errors.

Netgen merges parallel devices, so it sees the three input units of basq_buf3 as one. The instance lines of the two netlists were therefore also compared sorted, and they are the same for both cells. On both netlists, `signoff sim benches/design/buf.toml buffer_loop buf_offset --corner typical` (schematic) prints the same figures: pm_deg=70.311, ugf_mhz=4.1519, residual_mv=0.0082334 and span_mv=0.0034975.
