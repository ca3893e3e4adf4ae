// -----------------------------------------------------------------------------
// main.cpp   Verilator harness of the bring-up code
// -----------------------------------------------------------------------------
#include <cstdio>
#include <cstdlib>
#include <memory>

#include "Vbringup_top.h"
#include "verilated.h"

#include "bringup_hal.h"

// =============================================================================
// Simulation
// =============================================================================
static std::unique_ptr<VerilatedContext> context;
static std::unique_ptr<Vbringup_top>     top;
static uint64_t                          cycles;

[[noreturn]] static void harness_error(const char *message) {
  std::fprintf(stderr, "harness: %s at %llu clk_ctrl cycles\n", message,
               static_cast<unsigned long long>(cycles));
  std::exit(2);
}

// runs the model's schedule up to and through the next clk_ctrl rising edge
static void next_edge() {
  for (;;) {
    if (context->gotFinish()) harness_error("simulation finished");
    if (!top->eventsPending()) harness_error("nothing left to simulate");
    const bool before = top->clk_ctrl;
    context->time(top->nextTimeSlot());
    top->eval();
    if (!before && top->clk_ctrl) {
      ++cycles;
      return;
    }
  }
}

// =============================================================================
// Hardware access
// =============================================================================
// Bus inputs change just after a clk_ctrl edge, as a bus master's flip-flops would.
static void bus_setup(uint32_t address, bool write, uint16_t data) {
  if (address > 0x3Fu) harness_error("address beyond the 6-bit bus");
  top->paddr   = address;
  top->pwrite  = write;
  top->pwdata  = data;
  top->psel    = 1;
  top->penable = 0;
  top->eval();
  next_edge();
  top->penable = 1;
  top->eval();
  next_edge();
  if (!top->pready) harness_error("pready low in an access phase");
}

static void bus_idle() {
  top->psel    = 0;
  top->penable = 0;
  top->pwrite  = 0;
  top->eval();
}

extern "C" void apb_write(uint32_t address, uint16_t data) {
  bus_setup(address, true, data);
  bus_idle();
}

extern "C" uint16_t apb_read(uint32_t address) {
  bus_setup(address, false, 0);
  const uint16_t data = top->prdata;
  bus_idle();
  return data;
}

extern "C" void wait_cycles(uint32_t count) {
  while (count--) next_edge();
}

extern "C" uint64_t timer_cycles(void) { return cycles; }

extern "C" void pll_reset(int asserted) {
  top->rst_n = !asserted;
  top->eval();
}

// =============================================================================
// Bench controls
// =============================================================================
extern "C" void bench_temperature(int32_t millidegrees, uint32_t ramp_cycles) {
  top->temperature_mc = millidegrees;
  top->ramp_cycles    = ramp_cycles;
  top->temperature_go = 1;
  top->eval();
  top->temperature_go = 0;
  top->eval();
}

extern "C" int32_t bench_die_temperature(void) { return top->die_temperature_mc; }

extern "C" void bench_kick(int32_t oscillator_cycles) {
  top->kick_cycles = oscillator_cycles;
  top->kick_go     = 1;
  top->eval();
  top->kick_go = 0;
  top->eval();
}

extern "C" uint32_t bench_slips(void) { return top->slips; }

// =============================================================================
// Run
// =============================================================================
int main(int argc, char **argv) {
  context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  top = std::make_unique<Vbringup_top>(context.get(), "top");

  top->rst_n          = 0;
  top->paddr          = 0;
  top->psel           = 0;
  top->penable        = 0;
  top->pwrite         = 0;
  top->pwdata         = 0;
  top->temperature_go = 0;
  top->temperature_mc = 0;
  top->ramp_cycles    = 0;
  top->kick_go        = 0;
  top->kick_cycles    = 0;
  top->eval();

  const int failures = bringup_run();
  top->final();
  std::fflush(stdout);
  return failures ? 1 : 0;
}
