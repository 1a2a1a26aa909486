# Register map

The logic's registers sit on the host's APB3 bus (PCLK, presetn) at byte addresses 0x00 to 0x44,
32 bits each. Transfers take no wait states. A read of any other address, or of an address that
is not a multiple of 4, returns 0 with pslverr, and a write there is dropped with pslverr. Writes
to RO fields are ignored, and W1P fields (write 1 to pulse) read as 0.

Fields that the CK312 side uses are copied to it by a handshake synchroniser, so a write
completes on the bus at once and takes effect a few CK312 cycles later, or as soon as CK312 runs.
The RO fields that come from the CK312 side hold the last copy that reached the PCLK side, so
they read as the lane side's reset values until CK312 has run after presetn. The header sw/vistap.h
holds the same addresses and fields, and a test checks that this table, the header and the
RTL's address decode agree.

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | ID | id | 31:0 | RO | 0x56535450 | 'VSTP' |
| 0x04 | CONTROL | start | 0 | W1P | 0 | start the sequence from clock check; a start during a run restarts it |
| 0x04 | CONTROL | lane_reset | 1 | RW | 0 | hold the lane side in reset and return the sequence to idle |
| 0x04 | CONTROL | track_adapt | 2 | RW | 1 | gated adaptation goes on in track |
| 0x04 | CONTROL | correction | 3 | RW | 1 | data-tap correction enabled |
| 0x04 | CONTROL | clear_counters | 4 | W1P | 0 | clear PRBS_BITS and PRBS_ERRORS |
| 0x08 | STATUS | state | 3:0 | RO | 0 | 0 idle, 1 clock check, 2 calibrate, 3 lock, 4 adapt, 5 track, 15 error |
| 0x08 | STATUS | error | 7:4 | RO | 0 | 0 none, 1 CK312 missing, 2 calibration failed (search ended at code 0 or 31), 3 calibrate time-out, 4 lock time-out, 5 adapt time-out |
| 0x08 | STATUS | ck312_present | 8 | RO | 0 | CK312 seen toggling in the last 64 PCLK cycles |
| 0x08 | STATUS | cal_done | 9 | RO | 0 | the termination search has ended |
| 0x08 | STATUS | locked | 10 | RO | 0 | CDR locked |
| 0x08 | STATUS | settled | 11 | RO | 0 | every adapted code settled |
| 0x08 | STATUS | frozen | 12 | RO | 0 | adaptation frozen: two windows in a row did not qualify (clock pattern, long runs) |
| 0x08 | STATUS | saturated | 13 | RO | 0 | the DT or IIR code is held at a code end while its updates push past it |
| 0x08 | STATUS | prbs_locked | 14 | RO | 0 | the PRBS7 checker has synchronised |
| 0x0C | OVERRIDE | tcode | 0 | RW | 0 | drive TCODE from OVERRIDE_CODES |
| 0x0C | OVERRIDE | dt | 1 | RW | 0 | drive the applied DT code from OVERRIDE_CODES, without correction |
| 0x0C | OVERRIDE | iir | 2 | RW | 0 | drive the IIR code from OVERRIDE_CODES |
| 0x0C | OVERRIDE | tau | 3 | RW | 0 | drive the IIR time constant from OVERRIDE_CODES |
| 0x0C | OVERRIDE | pi | 4 | RW | 0 | hold the CDR and walk the data PI code to OVERRIDE_PI, one code a cycle |
| 0x10 | OVERRIDE_CODES | tcode | 4:0 | RW | 16 | |
| 0x10 | OVERRIDE_CODES | dt | 12:8 | RW | 0 | |
| 0x10 | OVERRIDE_CODES | iir | 20:16 | RW | 0 | |
| 0x10 | OVERRIDE_CODES | tau | 26:24 | RW | 0 | |
| 0x14 | OVERRIDE_PI | pi_data | 5:0 | RW | 0 | |
| 0x18 | CODES | tcode | 4:0 | RO | 16 | TCODE at the lane |
| 0x18 | CODES | dt | 12:8 | RO | 0 | DT code applied: adapted code plus the correction, clipped to 31 |
| 0x18 | CODES | iir | 20:16 | RO | 0 | IIR code |
| 0x18 | CODES | tau | 26:24 | RO | 0 | IIR time constant code |
| 0x1C | PI_CODES | pi_data | 5:0 | RO | 0 | data PI code |
| 0x1C | PI_CODES | pi_edge | 13:8 | RO | 16 | edge PI code, (pi_data + 16) mod 64 |
| 0x1C | PI_CODES | dt_adapted | 20:16 | RO | 0 | DT code of the adaptation rule, before the correction |
| 0x20 | K | k | 5:0 | RW | 11 | data-tap correction factor in 1/32 of a DT code per IIR code |
| 0x24 | CDR_GAIN | proportional | 3:0 | RW | 2 | left shift of the phase detector's vote sum into the phase |
| 0x24 | CDR_GAIN | integral | 11:8 | RW | 2 | left shift of the vote sum into the integrator |
| 0x28 | ADAPT | window_log2 | 3:0 | RW | 5 | window of 2^window_log2 CK312 cycles |
| 0x28 | ADAPT | min_transitions | 15:8 | RW | 32 | transitions of each class that a window needs to qualify |
| 0x28 | ADAPT | dead_zone | 23:16 | RW | 64 | window sum that a DT step must exceed, doubled at each of the DT rule's first two reversals; the IIR and time-constant rules use half |
| 0x28 | ADAPT | settle_windows | 31:24 | RW | 8 | qualified windows without a step after which a rule has settled |
| 0x2C | TIMEOUT_CLOCK | cycles | 31:0 | RW | 4096 | PCLK cycles that the clock check waits for CK312 |
| 0x30 | TIMEOUT_CAL | cycles | 31:0 | RW | 1024 | CK312 cycles of the calibrate step |
| 0x34 | TIMEOUT_LOCK | cycles | 31:0 | RW | 1250 | CK312 cycles of the lock step (4 us) |
| 0x38 | TIMEOUT_ADAPT | cycles | 31:0 | RW | 3125 | CK312 cycles of the adapt step (10 us, the settling that the specification allows from reset) |
| 0x3C | PRBS_BITS | bits | 31:0 | RO | 0 | bits checked since the last clear, saturating |
| 0x40 | PRBS_ERRORS | errors | 31:0 | RO | 0 | bit errors since the last clear, saturating |
| 0x44 | ADAPT_MOVES | moves | 31:0 | RO | 0 | committed steps of every adapted code since the last start, saturating |
