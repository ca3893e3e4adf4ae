/* -----------------------------------------------------------------------------
 * munsspll_regs.h   APB3 register map of the munsspll logic
 * -------------------------------------------------------------------------- */
#ifndef MUNSSPLL_REGS_H
#define MUNSSPLL_REGS_H

/* =============================================================================
 * Addresses
 * ========================================================================== */
#define MUNSSPLL_IDENT                  0x00u
#define MUNSSPLL_CONTROL                0x04u
#define MUNSSPLL_STATUS                 0x08u
#define MUNSSPLL_LOSSES                 0x0Cu
#define MUNSSPLL_BLANKING               0x10u
#define MUNSSPLL_SEARCHED               0x14u
#define MUNSSPLL_HARMONIC               0x18u
#define MUNSSPLL_EVENTS                 0x1Cu
#define MUNSSPLL_LOCK_TIME              0x20u
#define MUNSSPLL_INPUTS                 0x24u
#define MUNSSPLL_ACQUIRE                0x28u

/* =============================================================================
 * Reset values
 * ========================================================================== */
#define MUNSSPLL_IDENT_VALUE            0x5301u
#define MUNSSPLL_CONTROL_RESET          0x0088u
#define MUNSSPLL_BLANKING_RESET         31250u

/* =============================================================================
 * Fields
 * ========================================================================== */
/* CONTROL */
#define MUNSSPLL_CONTROL_RESTART        0x0001u
#define MUNSSPLL_CONTROL_RELOCK         0x0002u
#define MUNSSPLL_CONTROL_BAND_OVERRIDE  0x0004u
#define MUNSSPLL_CONTROL_TRACK_ENABLE   0x0008u
#define MUNSSPLL_CONTROL_BAND_MANUAL(band)  (((unsigned)(band) & 0xFu) << 4)

/* STATUS */
#define MUNSSPLL_STATUS_STATE(value)    ((unsigned)(value) & 0x7u)
#define MUNSSPLL_STATUS_LOCK            0x0008u
#define MUNSSPLL_STATUS_FAIL            0x0010u
#define MUNSSPLL_STATUS_TRACK_LIMIT     0x0020u
#define MUNSSPLL_STATUS_BAND_SLOW       0x0040u
#define MUNSSPLL_STATUS_DLL_ENABLE      0x0080u
#define MUNSSPLL_STATUS_BAND(value)     (((unsigned)(value) >> 8) & 0xFu)
#define MUNSSPLL_STATUS_FAIL_CAUSE(value)  (((unsigned)(value) >> 12) & 0x3u)

/* LOSSES */
#define MUNSSPLL_LOSSES_COUNT(value)    ((unsigned)(value) & 0xFFu)

/* SEARCHED */
#define MUNSSPLL_SEARCHED_BAND(value)   ((unsigned)(value) & 0xFu)
#define MUNSSPLL_SEARCHED_COUNT(value)  (((unsigned)(value) >> 4) & 0x3FFu)

/* HARMONIC */
#define MUNSSPLL_HARMONIC_COUNT(value)  ((unsigned)(value) & 0x3FFu)

/* EVENTS */
#define MUNSSPLL_EVENTS_DRIFT_STEPS(value)  ((unsigned)(value) & 0xFFu)
#define MUNSSPLL_EVENTS_DLL_PRESETS(value)  (((unsigned)(value) >> 8) & 0xFFu)

/* INPUTS */
#define MUNSSPLL_INPUTS_FLL_ACTIVE      0x0001u
#define MUNSSPLL_INPUTS_PHASE_FAR       0x0002u
#define MUNSSPLL_INPUTS_COMP_HI         0x0004u
#define MUNSSPLL_INPUTS_COMP_LO         0x0008u
#define MUNSSPLL_INPUTS_DLL_EOR         0x0010u

/* ACQUIRE */
#define MUNSSPLL_ACQUIRE_CORRECTIONS(value)  ((unsigned)(value) & 0x3u)
#define MUNSSPLL_ACQUIRE_FAILURES(value)     (((unsigned)(value) >> 2) & 0x3u)

/* =============================================================================
 * Codes
 * ========================================================================== */
#define MUNSSPLL_STATE_BIAS             0u
#define MUNSSPLL_STATE_SEARCH           1u
#define MUNSSPLL_STATE_ACQUIRE          2u
#define MUNSSPLL_STATE_HANDOVER         3u
#define MUNSSPLL_STATE_LOCKED           4u
#define MUNSSPLL_STATE_FAIL             5u

#define MUNSSPLL_FAIL_CAUSE_PINNED      1u
#define MUNSSPLL_FAIL_CAUSE_TIMEOUT     2u

#endif
