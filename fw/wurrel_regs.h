#ifndef WURREL_REGS_H
#define WURREL_REGS_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* ADDRESSES */
#define WURREL_CTRL        0x00u
#define WURREL_STATUS      0x04u
#define WURREL_CODES0      0x08u
#define WURREL_CODES1      0x0Cu
#define WURREL_LIMIT_CAL   0x10u
#define WURREL_LIMIT_LMS   0x14u
#define WURREL_LIMIT_WAIT  0x18u
#define WURREL_LIMIT_LOOP  0x1Cu
#define WURREL_TIMER       0x20u

/* CTRL */
#define WURREL_CTRL_START       (1u << 0)
#define WURREL_CTRL_SOFT_RESET  (1u << 1)
#define WURREL_CTRL_OVERRIDE    (1u << 2)
#define WURREL_CTRL_IDLE_REQ    (1u << 3)
#define WURREL_CTRL_CAL         (1u << 4)

/* STATUS */
#define WURREL_STATUS_BUSY         (1u << 0)
#define WURREL_STATUS_DONE         (1u << 1)
#define WURREL_STATUS_STEP_SHIFT   4
#define WURREL_STATUS_STEP_MASK    0xFu
#define WURREL_STATUS_CAL_TIMEOUT  (1u << 8)
#define WURREL_STATUS_LMS_TIMEOUT  (1u << 9)
#define WURREL_STATUS_CONVERGED    (1u << 10)
#define WURREL_STATUS_SLICER_SHIFT 11   /* bit 11 even, 12 odd, 13 error */
#define WURREL_STATUS_SLICER_MASK  0x7u
#define WURREL_STATUS_STUCK        (1u << 14)   /* level pinned at an end, or tap or boost starved */
#define WURREL_STATUS_NO_IDLE      (1u << 15)   /* calibration timed out before the far end was idle */

/* CODES0 and CODES1 */
#define WURREL_BOOST_SHIFT  0
#define WURREL_BOOST_MASK   0xFu
#define WURREL_TAP_SHIFT    8
#define WURREL_LEVEL_SHIFT  16
#define WURREL_TRIM_EVEN_SHIFT   0
#define WURREL_TRIM_ODD_SHIFT    8
#define WURREL_TRIM_ERROR_SHIFT  16
#define WURREL_CODE6_MASK   0x3Fu
#define WURREL_TRIM_MASK    0x7Fu   /* sign-magnitude, -63 to +63 */
#define WURREL_TRIM_SIGN    0x40u

/* LIMITS */
#define WURREL_LIMIT_MASK         0xFFFFFu
#define WURREL_WAIT_IDLE_SHIFT    0
#define WURREL_WAIT_RESUME_SHIFT  16
#define WURREL_WAIT_MASK          0xFFFFu

/* LIMIT_LOOP: window and lengths are log2 of words, counts are step requests or words */
#define WURREL_LOOP_WINDOW_SHIFT        0    /* calibration window */
#define WURREL_LOOP_LEVEL_LENGTH_SHIFT  4    /* LMS block of each loop */
#define WURREL_LOOP_TAP_LENGTH_SHIFT    8
#define WURREL_LOOP_BOOST_LENGTH_SHIFT  12
#define WURREL_LOOP_REVERSALS_SHIFT     16   /* reversals before a freeze */
#define WURREL_LOOP_END_HOLD_SHIFT      20   /* step requests against an end code, and unsigned blocks while the level is pinned, 8 bits */
#define WURREL_LOOP_SETTLE_SHIFT        28   /* words skipped after a step */
#define WURREL_LOOP(window, level, tap, boost, reversals, end_hold, settle)   \
    (((uint32_t)(window) << WURREL_LOOP_WINDOW_SHIFT) |                      \
     ((uint32_t)(level) << WURREL_LOOP_LEVEL_LENGTH_SHIFT) |                 \
     ((uint32_t)(tap) << WURREL_LOOP_TAP_LENGTH_SHIFT) |                     \
     ((uint32_t)(boost) << WURREL_LOOP_BOOST_LENGTH_SHIFT) |                 \
     ((uint32_t)(reversals) << WURREL_LOOP_REVERSALS_SHIFT) |                \
     ((uint32_t)(end_hold) << WURREL_LOOP_END_HOLD_SHIFT) |                  \
     ((uint32_t)(settle) << WURREL_LOOP_SETTLE_SHIFT))
#define WURREL_LOOP_KEEP  0u   /* leave LIMIT_LOOP at its reset value */

/* The platform supplies these: one bus access each. */
uint32_t wurrel_read(uint32_t address);
void wurrel_write(uint32_t address, uint32_t value);

#ifdef __cplusplus
}
#endif

#endif
