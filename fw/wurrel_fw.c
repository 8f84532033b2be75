#include "wurrel_fw.h"

/* LIMITS */
/* Each time-out lies past 100 us (37500 cycles), so a training that ends on one reads as a
   failure of the training time. */
void wurrel_default_limits(struct wurrel_limits *limits)
{
    limits->cal_cycles = 40000u;
    limits->lms_cycles = 40000u;
    limits->idle_wait_cycles = 1024u;
    limits->resume_wait_cycles = 1024u;
    limits->loop = WURREL_LOOP_KEEP;
    limits->max_polls = 0u;
}

/* Longest training the sequencer can run before one of its own time-outs ends it. */
uint32_t wurrel_training_budget(const struct wurrel_limits *limits)
{
    uint32_t pass = limits->idle_wait_cycles + limits->cal_cycles + limits->resume_wait_cycles;
    return 2u * pass + limits->lms_cycles;
}

/* A poll costs at least two bus cycles, so half the budget in polls outlasts every time-out. */
uint32_t wurrel_poll_bound(const struct wurrel_limits *limits)
{
    if (limits->max_polls != 0u)
        return limits->max_polls;
    return wurrel_training_budget(limits) / 2u + 4096u;
}

int wurrel_trim_value(uint32_t code)
{
    int magnitude = (int)(code & (WURREL_TRIM_MASK & ~WURREL_TRIM_SIGN));
    return (code & WURREL_TRIM_SIGN) ? -magnitude : magnitude;
}

static uint32_t field(uint32_t word, unsigned shift, uint32_t mask)
{
    return (word >> shift) & mask;
}

/* TRAINING */
int wurrel_run_training(const struct wurrel_limits *limits, struct wurrel_result *result)
{
    uint32_t max_polls = wurrel_poll_bound(limits);
    uint32_t status = 0u;
    uint32_t polls = 0u;
    uint32_t codes;

    wurrel_write(WURREL_CTRL, WURREL_CTRL_SOFT_RESET);
    wurrel_write(WURREL_LIMIT_CAL, limits->cal_cycles & WURREL_LIMIT_MASK);
    wurrel_write(WURREL_LIMIT_LMS, limits->lms_cycles & WURREL_LIMIT_MASK);
    wurrel_write(WURREL_LIMIT_WAIT,
                 ((limits->idle_wait_cycles & WURREL_WAIT_MASK) << WURREL_WAIT_IDLE_SHIFT) |
                 ((limits->resume_wait_cycles & WURREL_WAIT_MASK) << WURREL_WAIT_RESUME_SHIFT));
    if (limits->loop != WURREL_LOOP_KEEP)
        wurrel_write(WURREL_LIMIT_LOOP, limits->loop);
    wurrel_write(WURREL_CTRL, WURREL_CTRL_START);

    /* POLL */
    while (polls < max_polls) {
        status = wurrel_read(WURREL_STATUS);
        polls++;
        if (status & WURREL_STATUS_DONE)
            break;
    }

    /* RESULT */
    result->status = status;
    result->polls = polls;
    result->done = (status & WURREL_STATUS_DONE) != 0u;
    result->poll_timeout = !result->done;
    result->converged = result->done && (status & WURREL_STATUS_CONVERGED) != 0u;
    result->cal_timeout = (status & WURREL_STATUS_CAL_TIMEOUT) != 0u;
    result->lms_timeout = (status & WURREL_STATUS_LMS_TIMEOUT) != 0u;
    result->stuck = (status & WURREL_STATUS_STUCK) != 0u;
    result->no_idle = (status & WURREL_STATUS_NO_IDLE) != 0u;
    result->cal_slicers = field(status, WURREL_STATUS_SLICER_SHIFT, WURREL_STATUS_SLICER_MASK);
    result->timer = wurrel_read(WURREL_TIMER);
    result->loop = wurrel_read(WURREL_LIMIT_LOOP);

    codes = wurrel_read(WURREL_CODES0);
    result->boost = field(codes, WURREL_BOOST_SHIFT, WURREL_BOOST_MASK);
    result->tap = field(codes, WURREL_TAP_SHIFT, WURREL_CODE6_MASK);
    result->level = field(codes, WURREL_LEVEL_SHIFT, WURREL_CODE6_MASK);

    codes = wurrel_read(WURREL_CODES1);
    result->trim_even = wurrel_trim_value(field(codes, WURREL_TRIM_EVEN_SHIFT, WURREL_TRIM_MASK));
    result->trim_odd = wurrel_trim_value(field(codes, WURREL_TRIM_ODD_SHIFT, WURREL_TRIM_MASK));
    result->trim_error = wurrel_trim_value(field(codes, WURREL_TRIM_ERROR_SHIFT, WURREL_TRIM_MASK));

    if (result->converged && !result->cal_timeout && !result->lms_timeout && !result->stuck)
        return 0;
    return 1;
}
