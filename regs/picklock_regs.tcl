# register  NAME  OFFSET  DESCRIPTION  {FIELDS}
# field     {NAME  MSB  LSB  ACCESS  RESET  DESCRIPTION}, ACCESS is rw, ro or w1c

register control 0x00 "Sequence enable and divide ratio" {
    {enable    0  0 rw  0 "1 runs the start-up sequence; 0 returns to idle with every analog block off"}
    {nsel      5  4 rw  2 "Divide ratio: 0 for N = 16, 1 for 18, 2 for 20; taken while idle"}
}

register status 0x04 "Sequencer and loop status" {
    {lock         0  0 ro 0 "Loop locked, shown only while the reference is present"}
    {cal_fail     1  1 ro 0 "Calibration failed: window check or trim difference out of bounds"}
    {ref_present  2  2 ro 0 "Reference toggling, seen in the bus clock"}
    {ref_lost     3  3 ro 0 "No reference edge in 16 divider cycles"}
    {busy         4  4 ro 0 "Calibration in progress"}
    {state       11  8 ro 0 "Sequencer state"}
}

register band 0x08 "Band code in use" {
    {band  5  0 ro 32 "Band code, 0 is the fastest band"}
}

register trim 0x0c "Proportional pump code in use" {
    {iptrim  4  0 ro 0 "Smallest code with (8 + code) * (high - low) >= TRIM_K, clamped to 0..31"}
}

register count_search 0x10 "Last band search count" {
    {count  11  0 ro 0 "fdiv edges in the last 64-cycle search window, target 64"}
}

register count_trim 0x14 "Gain trim counts" {
    {low   11  0 ro 0 "fdiv edges in 256 reference cycles at the low tap"}
    {high  27 16 ro 0 "fdiv edges in 256 reference cycles at the high tap"}
}

register trim_bounds 0x18 "Bounds of the trim difference" {
    {min  11  0 rw   4 "Least high - low trim difference of a good part"}
    {max  27 16 rw 160 "Greatest high - low trim difference of a good part"}
}

register trim_k 0x1c "Trim constant" {
    {k  12  0 rw 624 "TRIM_K of the trim rule, centres fc on 1.6 MHz over the corners"}
}

register irq_enable 0x20 "Interrupt enables" {
    {lock_lost  0  0 rw 0 "Interrupt on loss of lock"}
    {ref_lost   1  1 rw 0 "Interrupt on loss of the reference"}
}

register irq_status 0x24 "Interrupt status, write 1 to clear" {
    {lock_lost  0  0 w1c 0 "Lock was lost"}
    {ref_lost   1  1 w1c 0 "The reference was lost or is absent while enabled"}
}

register fraction 0x28 "Fractional-N setting, one write for the whole ratio" {
    {frac_en   0  0 rw 0 "1 selects the fractional divider and the modulator; a change of it, or of another field while it is set, starts calibration again while enabled"}
    {dither    1  1 rw 1 "1 adds the modulator's one-LSB dither"}
    {nint      5  4 rw 2 "Integer part less 16, so N_int = 16 + nint (16 to 19)"}
    {f        31 16 rw 0 "Fractional part F of N = N_int + F/65536"}
}
