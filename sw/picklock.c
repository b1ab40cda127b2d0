#include "picklock.h"

#include <stddef.h>

#include "picklock_regs.h"

/* Sequencer states shown in the status register */
#define STATE_IDLE 0u
#define STATE_RUN 12u

#define IRQ_EVENTS (PICKLOCK_IRQ_STATUS_LOCK_LOST_MASK | PICKLOCK_IRQ_STATUS_REF_LOST_MASK)

/* Ratio in steps of 1/65536 */
#define FRACTION_BITS 16u
#define FRACTION_ONE (1u << FRACTION_BITS)
#define NINT_LOWEST 16u

#define FRACTION_AT_RESET ((PICKLOCK_FRACTION_DITHER_RESET << PICKLOCK_FRACTION_DITHER_SHIFT) \
                           | (PICKLOCK_FRACTION_NINT_RESET << PICKLOCK_FRACTION_NINT_SHIFT))

static int usable(const struct picklock_bus *bus)
{
    return bus != NULL && bus->read != NULL && bus->write != NULL;
}

static uint32_t read_status(const struct picklock_bus *bus)
{
    return bus->read(bus->context, PICKLOCK_STATUS);
}

static uint32_t state_of(uint32_t status)
{
    return (status & PICKLOCK_STATUS_STATE_MASK) >> PICKLOCK_STATUS_STATE_SHIFT;
}

static int ratio_code(unsigned ratio)
{
    switch (ratio) {
    case 16: return 0;
    case 18: return 1;
    case 20: return 2;
    default: return -1;
    }
}

enum picklock_status picklock_start(const struct picklock_bus *bus, unsigned ratio, uint32_t lock_polls)
{
    int code = ratio_code(ratio);
    uint32_t idle, status, polls;

    if (!usable(bus) || code < 0 || lock_polls == 0)
        return PICKLOCK_BAD_ARGUMENT;
    idle = (uint32_t)code << PICKLOCK_CONTROL_NSEL_SHIFT;

    /* REFERENCE PRESENT */
    /* Nothing is written without a reference, so one that starts later does not start the sequence unattended. */
    for (polls = 0;; polls++) {
        if (polls == PICKLOCK_REFERENCE_POLLS)
            return PICKLOCK_NO_REFERENCE;
        if (read_status(bus) & PICKLOCK_STATUS_REF_PRESENT_MASK)
            break;
    }

    /* IDLE WITH THE NEW RATIO */
    /* The sequencer takes nsel only while idle, and lock clears a cycle after the state. */
    bus->write(bus->context, PICKLOCK_CONTROL, idle);
    for (polls = 0;; polls++) {
        if (polls == PICKLOCK_IDLE_POLLS)
            return PICKLOCK_TIMED_OUT;
        status = read_status(bus);
        if (!(status & PICKLOCK_STATUS_REF_PRESENT_MASK))
            return PICKLOCK_NO_REFERENCE;
        if (state_of(status) == STATE_IDLE && !(status & PICKLOCK_STATUS_LOCK_MASK))
            break;
    }

    /* CALIBRATION AND LOCK */
    /* cal_fail of an earlier run still shows until the sequencer leaves idle, so it counts only after that. */
    bus->write(bus->context, PICKLOCK_CONTROL, idle | PICKLOCK_CONTROL_ENABLE_MASK);
    for (polls = 0; polls < lock_polls; polls++) {
        status = read_status(bus);
        if (!(status & PICKLOCK_STATUS_REF_PRESENT_MASK)) {
            bus->write(bus->context, PICKLOCK_CONTROL, idle);
            return PICKLOCK_NO_REFERENCE;
        }
        if (state_of(status) != STATE_IDLE && (status & PICKLOCK_STATUS_CAL_FAIL_MASK)) {
            bus->write(bus->context, PICKLOCK_CONTROL, idle);
            return PICKLOCK_CAL_FAILED;
        }
        if (state_of(status) == STATE_RUN && (status & PICKLOCK_STATUS_LOCK_MASK)) {
            bus->write(bus->context, PICKLOCK_IRQ_STATUS, IRQ_EVENTS);
            return PICKLOCK_LOCKED;
        }
    }
    bus->write(bus->context, PICKLOCK_CONTROL, idle);
    return PICKLOCK_TIMED_OUT;
}

enum picklock_status picklock_check(const struct picklock_bus *bus)
{
    uint32_t status, events;

    if (!usable(bus))
        return PICKLOCK_BAD_ARGUMENT;

    status = read_status(bus);
    if (!(status & PICKLOCK_STATUS_REF_PRESENT_MASK) || (status & PICKLOCK_STATUS_REF_LOST_MASK))
        return PICKLOCK_NO_REFERENCE;
    if (!(status & PICKLOCK_STATUS_LOCK_MASK))
        return PICKLOCK_LOCK_LOST;

    /* LOSSES SINCE THE LAST CHECK */
    events = bus->read(bus->context, PICKLOCK_IRQ_STATUS) & IRQ_EVENTS;
    if (events == 0)
        return PICKLOCK_LOCKED;
    bus->write(bus->context, PICKLOCK_IRQ_STATUS, events);
    return (events & PICKLOCK_IRQ_STATUS_REF_LOST_MASK) ? PICKLOCK_NO_REFERENCE : PICKLOCK_LOCK_LOST;
}

void picklock_stop(const struct picklock_bus *bus)
{
    uint32_t control;

    if (!usable(bus))
        return;
    control = bus->read(bus->context, PICKLOCK_CONTROL);
    bus->write(bus->context, PICKLOCK_CONTROL, control & ~PICKLOCK_CONTROL_ENABLE_MASK);
}

int picklock_set_frequency(const struct picklock_bus *bus, uint64_t hz, uint64_t *hz_set)
{
    uint64_t steps;
    uint32_t integer_part, fraction, control;
    int code;

    if (!usable(bus) || hz_set == NULL || hz < PICKLOCK_MIN_HZ || hz > PICKLOCK_MAX_HZ)
        return PICKLOCK_BAD_ARGUMENT;

    /* NEAREST STEP */
    /* A fraction that rounds up to 65536 lands on the next N_int by itself, with F = 0. */
    steps = (hz * FRACTION_ONE + PICKLOCK_REFERENCE_HZ / 2) / PICKLOCK_REFERENCE_HZ;
    integer_part = (uint32_t)(steps >> FRACTION_BITS);
    fraction = (uint32_t)(steps & (FRACTION_ONE - 1));
    *hz_set = (steps * PICKLOCK_REFERENCE_HZ + FRACTION_ONE / 2) >> FRACTION_BITS;

    /* INTEGER DIVIDER */
    code = fraction == 0 ? ratio_code(integer_part) : -1;
    if (code >= 0) {
        control = bus->read(bus->context, PICKLOCK_CONTROL) & ~PICKLOCK_CONTROL_NSEL_MASK;
        bus->write(bus->context, PICKLOCK_CONTROL, control | (uint32_t)code << PICKLOCK_CONTROL_NSEL_SHIFT);
        bus->write(bus->context, PICKLOCK_FRACTION, FRACTION_AT_RESET);
        return 0;
    }

    /* FRACTIONAL DIVIDER */
    bus->write(bus->context, PICKLOCK_FRACTION,
               PICKLOCK_FRACTION_FRAC_EN_MASK | PICKLOCK_FRACTION_DITHER_MASK
               | (integer_part - NINT_LOWEST) << PICKLOCK_FRACTION_NINT_SHIFT
               | fraction << PICKLOCK_FRACTION_F_SHIFT);
    return 0;
}

const char *picklock_status_name(enum picklock_status status)
{
    switch (status) {
    case PICKLOCK_LOCKED: return "locked";
    case PICKLOCK_NO_REFERENCE: return "no reference";
    case PICKLOCK_CAL_FAILED: return "calibration failed";
    case PICKLOCK_TIMED_OUT: return "timed out";
    case PICKLOCK_BAD_ARGUMENT: return "bad argument";
    case PICKLOCK_LOCK_LOST: return "lock lost";
    }
    return "unknown";
}
