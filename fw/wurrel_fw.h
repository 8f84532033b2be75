#ifndef WURREL_FW_H
#define WURREL_FW_H

#include <stdint.h>

#include "wurrel_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

#define WURREL_CLK_WORD_HZ 375000000u

struct wurrel_limits {
    uint32_t cal_cycles;          /* each calibration pass */
    uint32_t lms_cycles;
    uint32_t idle_wait_cycles;    /* after asserting the idle request */
    uint32_t resume_wait_cycles;  /* after releasing it */
    uint32_t loop;                /* LIMIT_LOOP, or WURREL_LOOP_KEEP */
    uint32_t max_polls;
};

struct wurrel_result {
    uint32_t status;
    uint32_t timer;
    uint32_t polls;
    uint32_t loop;                /* LIMIT_LOOP in effect */
    int done;
    int converged;
    int cal_timeout;
    int lms_timeout;
    int poll_timeout;
    int stuck;                    /* a loop frozen pinned or starved */
    int no_idle;                  /* the far end never went idle for calibration */
    unsigned cal_slicers;         /* bit 0 even, 1 odd, 2 error */
    unsigned boost;
    unsigned tap;
    unsigned level;
    int trim_even;
    int trim_odd;
    int trim_error;
};

void wurrel_default_limits(struct wurrel_limits *limits);
uint32_t wurrel_training_budget(const struct wurrel_limits *limits);
uint32_t wurrel_poll_bound(const struct wurrel_limits *limits);
int wurrel_trim_value(uint32_t code);
int wurrel_run_training(const struct wurrel_limits *limits, struct wurrel_result *result);

#ifdef __cplusplus
}
#endif

#endif
