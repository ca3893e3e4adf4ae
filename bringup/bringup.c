/* -----------------------------------------------------------------------------
 * bringup.c   start-up and scenario code of the munsspll logic
 * -------------------------------------------------------------------------- */
#include <stdarg.h>
#include <stdio.h>

#include "bringup_hal.h"
#include "munsspll_regs.h"

/* =============================================================================
 * Bounds, in clk_ctrl cycles of 8 ns
 * ========================================================================== */
#define RESET_CYCLES      8u
#define RESET_SYNC        3u        /* rst_n synchroniser of the logic */
#define CONTROL_DELAY     2u        /* a CONTROL pulse reaches the sequencer */
#define LOCK_BOUND        625u      /* 5 us, lock from reset release or restart */
#define RELOCK_BOUND      375u      /* ACQUIRE time-out, handover and check */
#define LOSS_BOUND        14u       /* eight reference cycles, synchroniser, one poll */
#define FAIL_BOUND        700u      /* BIAS and two ACQUIRE time-outs */
#define SETTLE_CYCLES     250u
#define KICK_GAP          100u
#define HARMONIC_LOW      127u
#define HARMONIC_HIGH     129u

/* A kick of 14 oscillator cycles puts fb 1.75 ns early. fb rests within the
 * FLL's widest dead zone of 0.45 ns, so it lands 1.3 to 2.2 ns early, beyond
 * phase_far even where the PFD takes it as late. */
#define KICK_CYCLES       14

/* -40 to 125 C in 1 ms (250000 reference cycles), then 10 us at 125 C */
#define RAMP_FROM_MC      (-40000)
#define RAMP_TO_MC        125000
#define RAMP_REF_CYCLES   250000u
#define RAMP_CYCLES       (RAMP_REF_CYCLES / 2u)
#define RAMP_AFTER        1250u
#define RAMP_POLL         64u

#define NOMINAL_MC        27000
#define REASON_LENGTH     200

/* =============================================================================
 * Helpers
 * ========================================================================== */
static char reason[REASON_LENGTH];

static int verdict(int pass, const char *format, ...) {
  va_list arguments;
  va_start(arguments, format);
  vsnprintf(reason, sizeof reason, format, arguments);
  va_end(arguments);
  return pass;
}

static double microseconds(uint64_t cycles) {
  return (double)cycles * 0.008;
}

static uint16_t status_read(void) {
  return apb_read(MUNSSPLL_STATUS);
}

/* Polls STATUS until one of the mask bits is set (set = 1) or all are clear
 * (set = 0). Returns the cycles waited, or -1 when limit passed first. */
static long wait_status(uint16_t mask, int set, uint32_t limit, uint16_t *status) {
  uint64_t start = timer_cycles();
  for (;;) {
    *status = status_read();
    if (((*status & mask) != 0) == set) return (long)(timer_cycles() - start);
    if (timer_cycles() - start > limit) return -1;
  }
}

static long wait_lock_or_fail(uint32_t limit, uint16_t *status) {
  return wait_status(MUNSSPLL_STATUS_LOCK | MUNSSPLL_STATUS_FAIL, 1, limit, status);
}

static long wait_lock_lost(uint32_t limit, uint16_t *status) {
  return wait_status(MUNSSPLL_STATUS_LOCK, 0, limit, status);
}

static long wait_fail(uint32_t limit, uint16_t *status) {
  return wait_status(MUNSSPLL_STATUS_FAIL, 1, limit, status);
}

static int locked(uint16_t status) {
  return (status & MUNSSPLL_STATUS_LOCK) && !(status & MUNSSPLL_STATUS_FAIL) &&
         MUNSSPLL_STATUS_STATE(status) == MUNSSPLL_STATE_LOCKED;
}

/* STATUS read at once would still show the state before the pulse. */
static void control_pulse(uint16_t control) {
  apb_write(MUNSSPLL_CONTROL, control);
  wait_cycles(CONTROL_DELAY);
}

static void restart(uint16_t control) {
  control_pulse(control | MUNSSPLL_CONTROL_RESTART);
}

/* =============================================================================
 * Start-up
 * ========================================================================== */
/* The sequence firmware runs after power-up: reset release, identification,
 * lock, then the lock figures. */
static unsigned searched_band;
static unsigned cold_lock_cycles;

static int cold_start(void) {
  uint16_t ident, control, status, lock_time, searched, harmonic, losses;
  long waited;

  pll_reset(1);
  wait_cycles(RESET_CYCLES);
  pll_reset(0);
  wait_cycles(RESET_SYNC);

  ident   = apb_read(MUNSSPLL_IDENT);
  control = apb_read(MUNSSPLL_CONTROL);
  if (ident != MUNSSPLL_IDENT_VALUE)
    return verdict(0, "IDENT 0x%04x, expected 0x%04x", ident, MUNSSPLL_IDENT_VALUE);
  if (control != MUNSSPLL_CONTROL_RESET)
    return verdict(0, "CONTROL 0x%04x after reset, expected 0x%04x", control,
                   MUNSSPLL_CONTROL_RESET);

  waited = wait_lock_or_fail(LOCK_BOUND, &status);
  if (waited < 0 || !locked(status))
    return verdict(0, "no lock within %u cycles, STATUS 0x%04x", LOCK_BOUND, status);

  lock_time = apb_read(MUNSSPLL_LOCK_TIME);
  searched  = apb_read(MUNSSPLL_SEARCHED);
  searched_band    = MUNSSPLL_SEARCHED_BAND(searched);
  cold_lock_cycles = lock_time;
  if (lock_time > LOCK_BOUND)
    return verdict(0, "LOCK_TIME %u cycles, bound %u", lock_time, LOCK_BOUND);
  if (MUNSSPLL_STATUS_BAND(status) != searched_band)
    return verdict(0, "band %u, search ended in %u", MUNSSPLL_STATUS_BAND(status),
                   searched_band);

  /* the lock must hold, with the SSDLL running and the slow band mode on */
  wait_cycles(SETTLE_CYCLES);
  status   = status_read();
  harmonic = apb_read(MUNSSPLL_HARMONIC);
  losses   = apb_read(MUNSSPLL_LOSSES);
  if (!locked(status) || !(status & MUNSSPLL_STATUS_DLL_ENABLE) ||
      !(status & MUNSSPLL_STATUS_BAND_SLOW))
    return verdict(0, "STATUS 0x%04x %u cycles after lock", status, SETTLE_CYCLES);
  if (MUNSSPLL_HARMONIC_COUNT(harmonic) < HARMONIC_LOW ||
      MUNSSPLL_HARMONIC_COUNT(harmonic) > HARMONIC_HIGH)
    return verdict(0, "HARMONIC %u counts, expected %u to %u",
                   MUNSSPLL_HARMONIC_COUNT(harmonic), HARMONIC_LOW, HARMONIC_HIGH);
  if (MUNSSPLL_LOSSES_COUNT(losses) != 0)
    return verdict(0, "%u losses after lock", MUNSSPLL_LOSSES_COUNT(losses));

  return verdict(1, "lock in %.2f us (%u cycles), band %u, search count %u, harmonic %u",
                 microseconds(lock_time), lock_time, searched_band,
                 MUNSSPLL_SEARCHED_COUNT(searched), MUNSSPLL_HARMONIC_COUNT(harmonic));
}

/* =============================================================================
 * Band search with a forced band
 * ========================================================================== */
/* The band of the cold start is forced and locks without a search. A band four
 * cells away cannot reach 8.0 GHz, so two ACQUIRE time-outs end in FAIL with
 * the band held. The override is then cleared and a restart searches again. */
static int band_search(void) {
  const uint16_t track = MUNSSPLL_CONTROL_TRACK_ENABLE;
  unsigned far_band, forced_cycles;
  uint16_t status, acquire, lock_time, searched;
  long waited;

  restart(track | MUNSSPLL_CONTROL_BAND_OVERRIDE | MUNSSPLL_CONTROL_BAND_MANUAL(searched_band));
  waited = wait_lock_or_fail(LOCK_BOUND, &status);
  if (waited < 0 || !locked(status) || MUNSSPLL_STATUS_BAND(status) != searched_band)
    return verdict(0, "band %u forced: STATUS 0x%04x after %ld cycles", searched_band, status,
                   waited);
  lock_time = apb_read(MUNSSPLL_LOCK_TIME);
  forced_cycles = lock_time;
  if (forced_cycles >= cold_lock_cycles)
    return verdict(0, "band %u forced: lock after %u cycles, not sooner than the %u of a search",
                   searched_band, forced_cycles, cold_lock_cycles);

  far_band = searched_band >= 4 ? searched_band - 4 : searched_band + 4;
  restart(track | MUNSSPLL_CONTROL_BAND_OVERRIDE | MUNSSPLL_CONTROL_BAND_MANUAL(far_band));
  waited  = wait_fail(FAIL_BOUND, &status);
  acquire = apb_read(MUNSSPLL_ACQUIRE);
  if (waited < 0 || MUNSSPLL_STATUS_STATE(status) != MUNSSPLL_STATE_FAIL ||
      MUNSSPLL_STATUS_FAIL_CAUSE(status) != MUNSSPLL_FAIL_CAUSE_TIMEOUT ||
      MUNSSPLL_ACQUIRE_FAILURES(acquire) != 2 || MUNSSPLL_STATUS_BAND(status) != far_band ||
      (status & MUNSSPLL_STATUS_LOCK))
    return verdict(0, "band %u forced: STATUS 0x%04x ACQUIRE 0x%04x after %ld cycles", far_band,
                   status, acquire, waited);

  restart(track);
  waited   = wait_lock_or_fail(LOCK_BOUND, &status);
  searched = apb_read(MUNSSPLL_SEARCHED);
  if (waited < 0 || !locked(status))
    return verdict(0, "no lock after the search, STATUS 0x%04x", status);
  if (MUNSSPLL_SEARCHED_BAND(searched) != searched_band ||
      MUNSSPLL_STATUS_BAND(status) != searched_band)
    return verdict(0, "search ended in band %u, locked in %u, cold start found %u",
                   MUNSSPLL_SEARCHED_BAND(searched), MUNSSPLL_STATUS_BAND(status),
                   searched_band);
  lock_time = apb_read(MUNSSPLL_LOCK_TIME);
  if (lock_time > LOCK_BOUND)
    return verdict(0, "LOCK_TIME %u cycles after the search, bound %u", lock_time, LOCK_BOUND);

  return verdict(1, "band %u forced locks in %u cycles, band %u forced fails on time-out, "
                 "search finds band %u and locks in %u cycles",
                 searched_band, forced_cycles, far_band, searched_band, lock_time);
}

/* =============================================================================
 * Forced loss of lock and relock
 * ========================================================================== */
/* A kick loses lock and the logic returns to ACQUIRE. A second kick within
 * 10 us of the first loss sends it to SEARCH. The relock bit then returns it
 * to ACQUIRE without a loss counted. */
static int kick_and_relock(unsigned expect_state, unsigned expect_losses, uint32_t bound,
                           long *relock) {
  uint16_t status, losses;
  uint64_t start;
  long lost;

  start = timer_cycles();
  bench_kick(KICK_CYCLES);
  lost = wait_lock_lost(LOSS_BOUND, &status);
  if (lost < 0)
    return verdict(0, "kick %u: lock held for %u cycles", expect_losses, LOSS_BOUND);
  if (MUNSSPLL_STATUS_STATE(status) != expect_state)
    return verdict(0, "kick %u: state %u after the loss, expected %u", expect_losses,
                   MUNSSPLL_STATUS_STATE(status), expect_state);

  if (wait_lock_or_fail(bound, &status) < 0 || !locked(status))
    return verdict(0, "kick %u: no relock within %u cycles, STATUS 0x%04x", expect_losses,
                   bound, status);
  *relock = (long)(timer_cycles() - start);

  losses = apb_read(MUNSSPLL_LOSSES);
  if (MUNSSPLL_LOSSES_COUNT(losses) != expect_losses)
    return verdict(0, "kick %u: LOSSES %u", expect_losses, MUNSSPLL_LOSSES_COUNT(losses));
  return 1;
}

static int forced_loss(void) {
  const uint16_t track = MUNSSPLL_CONTROL_TRACK_ENABLE;
  uint16_t status, losses;
  long first, second, forced;
  uint64_t start;

  restart(track);
  if (wait_lock_or_fail(LOCK_BOUND, &status) < 0 || !locked(status))
    return verdict(0, "no lock before the kicks, STATUS 0x%04x", status);
  apb_write(MUNSSPLL_LOSSES, 0);
  wait_cycles(KICK_GAP);

  if (!kick_and_relock(MUNSSPLL_STATE_ACQUIRE, 1, RELOCK_BOUND, &first)) return 0;
  wait_cycles(KICK_GAP);
  if (!kick_and_relock(MUNSSPLL_STATE_SEARCH, 2, LOCK_BOUND, &second)) return 0;
  wait_cycles(KICK_GAP);

  start = timer_cycles();
  control_pulse(track | MUNSSPLL_CONTROL_RELOCK);
  status = status_read();
  if ((status & MUNSSPLL_STATUS_LOCK) || MUNSSPLL_STATUS_STATE(status) != MUNSSPLL_STATE_ACQUIRE)
    return verdict(0, "relock bit: STATUS 0x%04x", status);
  if (wait_lock_or_fail(RELOCK_BOUND, &status) < 0 || !locked(status))
    return verdict(0, "relock bit: no lock within %u cycles, STATUS 0x%04x", RELOCK_BOUND,
                   status);
  forced = (long)(timer_cycles() - start);
  losses = apb_read(MUNSSPLL_LOSSES);
  if (MUNSSPLL_LOSSES_COUNT(losses) != 2)
    return verdict(0, "relock bit: LOSSES %u, expected 2", MUNSSPLL_LOSSES_COUNT(losses));

  return verdict(1, "relock in %ld cycles through ACQUIRE and %ld through SEARCH, "
                 "%ld after the relock bit, 2 losses counted", first, second, forced);
}

/* =============================================================================
 * Temperature ramp
 * ========================================================================== */
/* Cold start at -40 C, then -40 to 125 C in 1 ms with STATUS polled every
 * 64 cycles. The drift tracking's band steps must show in STATUS and in
 * EVENTS, with no loss counted and no slip of the model's phase. */
static int temperature_ramp(void) {
  const uint16_t track = MUNSSPLL_CONTROL_TRACK_ENABLE;
  uint16_t status, losses, events;
  unsigned band, first_band, band_steps = 0, unlocked_polls = 0;
  uint32_t slips;
  uint64_t start;

  bench_temperature(RAMP_FROM_MC, 0);
  restart(track);
  if (wait_lock_or_fail(LOCK_BOUND, &status) < 0 || !locked(status))
    return verdict(0, "no lock at -40 C, STATUS 0x%04x", status);
  apb_write(MUNSSPLL_LOSSES, 0);
  apb_write(MUNSSPLL_EVENTS, 0);
  slips = bench_slips();
  band = first_band = MUNSSPLL_STATUS_BAND(status);

  bench_temperature(RAMP_TO_MC, RAMP_REF_CYCLES);
  start = timer_cycles();
  while (timer_cycles() - start < RAMP_CYCLES + RAMP_AFTER) {
    wait_cycles(RAMP_POLL);
    status = status_read();
    if (!locked(status)) unlocked_polls++;
    if (MUNSSPLL_STATUS_BAND(status) != band) {
      band_steps++;
      band = MUNSSPLL_STATUS_BAND(status);
    }
  }
  losses = apb_read(MUNSSPLL_LOSSES);
  events = apb_read(MUNSSPLL_EVENTS);
  slips  = bench_slips() - slips;

  if (bench_die_temperature() != RAMP_TO_MC)
    return verdict(0, "die at %d mC at the end, expected %d", bench_die_temperature(), RAMP_TO_MC);
  if (unlocked_polls || MUNSSPLL_LOSSES_COUNT(losses) || slips)
    return verdict(0, "%u polls without lock, LOSSES %u, %u slips", unlocked_polls,
                   MUNSSPLL_LOSSES_COUNT(losses), slips);
  if (band_steps == 0 || MUNSSPLL_EVENTS_DRIFT_STEPS(events) != band_steps ||
      (status & MUNSSPLL_STATUS_TRACK_LIMIT))
    return verdict(0, "%u band steps seen, DRIFT_STEPS %u, STATUS 0x%04x", band_steps,
                   MUNSSPLL_EVENTS_DRIFT_STEPS(events), status);

  bench_temperature(NOMINAL_MC, 0);
  return verdict(1, "lock held from -40 to 125 C in 1 ms, band %u to %u, drift steps %u, "
                 "0 losses, 0 slips", first_band, band, band_steps);
}

/* =============================================================================
 * Run
 * ========================================================================== */
struct scenario {
  const char *name;
  int (*run)(void);
};

static const struct scenario scenarios[] = {
  {"cold_start",       cold_start},
  {"band_search",      band_search},
  {"forced_loss",      forced_loss},
  {"temperature_ramp", temperature_ramp},
};

int bringup_run(void) {
  const int count = (int)(sizeof scenarios / sizeof scenarios[0]);
  int failures = 0;

  for (int i = 0; i < count; i++) {
    int pass;
    reason[0] = '\0';
    pass = scenarios[i].run();
    if (!pass) failures++;
    printf("scenario %s %s %s\n", scenarios[i].name, pass ? "pass" : "fail",
           reason[0] ? reason : "no reason given");
    fflush(stdout);
  }
  printf("failures = %d\n", failures);
  printf("scenarios = %d\n", count);
  return failures;
}
