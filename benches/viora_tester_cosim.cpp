// d_cosim entry points for the tester compiled by Verilator.

#include <cmath>
#include <cstdint>
#include <cstdio>

#include "verilated.h"
#include "Vviora_tester.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// PORTS
// d_cosim numbers the bits of each vector from its MSB.
constexpr unsigned InputBits = 24;         // from_macro
constexpr unsigned OutputBits = 16;        // to_macro

struct Tester {
    VerilatedContext *context;
    Vviora_tester *model;
    uint32_t reported;                     // to_macro as d_cosim last saw it
    double tick;                           // seconds a Verilator time unit
};

static void take_input(co_info *info, unsigned int bit, Digital_t *value)
{
    Tester *tester = static_cast<Tester *>(info->handle);

    if (bit >= InputBits || value->state == UNKNOWN)
        return;
    const uint32_t mask = 1u << (InputBits - 1 - bit);
    if (value->state == ONE)
        tester->model->from_macro |= mask;
    else
        tester->model->from_macro &= ~mask;
}

static bool report_output(co_info *info, Tester *tester)
{
    const uint32_t now = tester->model->to_macro;
    const uint32_t changed = now ^ tester->reported;

    for (unsigned bit = 0; bit < OutputBits; bit++) {
        const uint32_t mask = 1u << (OutputBits - 1 - bit);
        if (changed & mask) {
            Digital_t value = {(now & mask) ? ONE : ZERO, STRONG};
            info->out_fn(info, bit, &value);
        }
    }
    tester->reported = now;
    return changed != 0;
}

// STEP
// Run queued Verilog events up to the SPICE time, and stop at the first one
// that changes an output so that d_cosim can place it.
static void step(co_info *info)
{
    Tester *tester = static_cast<Tester *>(info->handle);
    VerilatedContext *context = tester->context;

    if (context->gotFinish())
        return;
    const uint64_t target = static_cast<uint64_t>(std::floor(info->vtime / tester->tick + 1e-6));
    uint64_t next;
    bool stop = false;

    do {
        next = tester->model->eventsPending() ? tester->model->nextTimeSlot() : target;
        if (next >= target) {
            next = target;
            stop = true;
        }
        if (next > context->time())
            context->time(next);
        tester->model->eval();
        if (report_output(info, tester))
            stop = true;
    } while (!stop && !context->gotFinish());

    fflush(stdout);
    if (next < target)
        info->vtime = next * tester->tick;
}

static void cleanup(co_info *info)
{
    Tester *tester = static_cast<Tester *>(info->handle);

    if (!tester)
        return;
    tester->model->final();
    fflush(stdout);
    delete tester->model;
    delete tester->context;
    delete tester;
    info->handle = nullptr;
}

// SETUP
extern "C" __attribute__((visibility("default"))) void Cosim_setup(co_info *info)
{
    Tester *tester = new Tester;

    tester->context = new VerilatedContext;
    tester->model = new Vviora_tester{tester->context};
    tester->reported = 0;
    tester->tick = std::pow(10.0, tester->context->timeprecision());

    info->handle = tester;
    info->in_count = InputBits;
    info->out_count = OutputBits;
    info->inout_count = 0;
    info->in_fn = take_input;
    info->step = step;
    info->cleanup = cleanup;
    info->method = Both;
}
