/* -----------------------------------------------------------------------------
 * bringup_hal.h   hardware access for the bring-up code
 * -------------------------------------------------------------------------- */
#ifndef BRINGUP_HAL_H
#define BRINGUP_HAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* =============================================================================
 * Bus and time
 * ========================================================================== */
/* One APB3 transfer takes two clk_ctrl cycles. */
void     apb_write(uint32_t address, uint16_t data);
uint16_t apb_read(uint32_t address);

/* clk_ctrl rising edges, 8 ns each */
void     wait_cycles(uint32_t count);
uint64_t timer_cycles(void);

/* rst_n of the logic, 1 asserts it */
void     pll_reset(int asserted);

/* =============================================================================
 * Bench controls
 * ========================================================================== */
/* Die temperature in millidegrees C, reached over ramp_cycles reference cycles
 * (4 ns each) or at once for zero. */
void     bench_temperature(int32_t millidegrees, uint32_t ramp_cycles);
int32_t  bench_die_temperature(void);

/* Adds whole oscillator cycles to the model's phase at the next reference edge. */
void     bench_kick(int32_t oscillator_cycles);

/* Reference cycles with ss_en high in which the model's oscillator did not
 * make exactly 32 cycles. */
uint32_t bench_slips(void);

/* =============================================================================
 * Bring-up code
 * ========================================================================== */
/* Runs every scenario and returns the number that failed. */
int      bringup_run(void);

#ifdef __cplusplus
}
#endif

#endif
