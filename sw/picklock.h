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
const char *picklock_status_name(enum picklock_status status);

#endif
