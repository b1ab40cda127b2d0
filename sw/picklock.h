#ifndef PICKLOCK_H
#define PICKLOCK_H

#include <stdint.h>

/* Bounds of the waits, in status reads */
#define PICKLOCK_REFERENCE_POLLS 64u  /* reference-present shows within 100 ns of a running reference */
#define PICKLOCK_IDLE_POLLS 64u       /* the sequencer leaves any state within three reference cycles */

/*
 * A lock takes up to about 35 us from enable. An APB read costs at least two bus clocks, so
 * 4096 polls cover at least 80 us with a 100 MHz bus clock.
 */
#define PICKLOCK_LOCK_POLLS 4096u

/* Output frequency */
#define PICKLOCK_REFERENCE_HZ 50000000u
#define PICKLOCK_MIN_HZ 800000000u
#define PICKLOCK_MAX_HZ 1000000000u

struct picklock_bus {
    uint32_t (*read)(void *context, uint32_t offset);
    void (*write)(void *context, uint32_t offset, uint32_t value);
    void *context;
};

enum picklock_status {
    PICKLOCK_LOCKED = 0,
    PICKLOCK_NO_REFERENCE = 1,
    PICKLOCK_CAL_FAILED = 2,
    PICKLOCK_TIMED_OUT = 3,
    PICKLOCK_BAD_ARGUMENT = 4,
    PICKLOCK_LOCK_LOST = 5
};

enum picklock_status picklock_start(const struct picklock_bus *bus, unsigned ratio, uint32_t lock_polls);
enum picklock_status picklock_check(const struct picklock_bus *bus);
void picklock_stop(const struct picklock_bus *bus);

/*
 * Writes the ratio for hz from 800 to 1000 MHz, rounded to the nearest 1/65536 step of the
 * reference, and stores the frequency that ratio gives, to the nearest hertz, in *hz_set.
 * N = 16, 18 or 20 exactly is set on the integer divider through nsel, with the fraction register
 * back at its reset value. Every other N is set in fractional mode by one write of the fraction
 * register. A running loop that leaves or enters fractional mode, or changes its fraction, starts
 * calibration again once and takes nsel with it; a change between integer ratios alone is taken
 * at the next picklock_start. picklock_start's ratio sets only the integer divider, so from idle
 * in fractional mode any of 16, 18 or 20 starts the sequence. Returns 0, or
 * PICKLOCK_BAD_ARGUMENT with no register read or written.
 */
int picklock_set_frequency(const struct picklock_bus *bus, uint64_t hz, uint64_t *hz_set);
const char *picklock_status_name(enum picklock_status status);

#endif
