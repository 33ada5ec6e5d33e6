// ---------------------------------------------------------------------------
// shim.cpp  d_cosim entry point of the Verilated harness
// ---------------------------------------------------------------------------

#include <cstdio>
#include <cstdlib>
#include <memory>
#include <vector>

#include "verilated.h"
#include "Vtarvik_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

#include "bringup.h"

// Widths of in_i and out_o in tarvik_cosim.sv, and rst_n's place in in_i
static constexpr unsigned InBits   = 5;
static constexpr unsigned OutBits  = 20;
static constexpr unsigned ResetBit = 4;

namespace {

struct Harness {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vtarvik_cosim>    top;
    std::vector<unsigned char>        previous;
};

// ---------------------------------------------------------------------------
// Ports, index 0 being the most significant bit of each vector
// ---------------------------------------------------------------------------

void accept_input(co_info *info, unsigned int index, Digital_t *value)
{
    auto *harness = static_cast<Harness *>(info->handle);
    if (index >= InBits || value->state == UNKNOWN)
        return;
    const unsigned int mask = 1u << (InBits - 1 - index);
    if (value->state == ONE)
        harness->top->in_i |= mask;
    else
        harness->top->in_i &= ~mask;
}

void step(co_info *info)
{
    auto *harness = static_cast<Harness *>(info->handle);
    tarvik_bringup_time(info->vtime);
    harness->top->eval();

    const unsigned int out = harness->top->out_o;
    for (unsigned int index = 0; index < OutBits; ++index) {
        const unsigned char bit = (out >> (OutBits - 1 - index)) & 1u;
        if (bit != harness->previous[index]) {
            harness->previous[index] = bit;
            Digital_t value = {bit ? ONE : ZERO, STRONG};
            (*info->out_fn)(info, index, &value);
        }
    }
}

void cleanup(co_info *info)
{
    auto *harness = static_cast<Harness *>(info->handle);
    if (!harness)
        return;
    tarvik_bringup_finish();
    harness->top->final();
    delete harness;
    info->handle = nullptr;
}

}  // namespace

// ---------------------------------------------------------------------------
// Set-up
// ---------------------------------------------------------------------------

// sim_args reach both the bring-up code and Verilator's plusargs. The shim
// that vlnggen links passes neither, which is why the harness has its own.
// The bring-up code keeps one state for the whole library, so a second
// instance in the same run is refused.
extern "C" void Cosim_setup(co_info *info)
{
    static bool taken = false;
    if (taken) {
        std::printf("tarvik_bringup error: only one d_cosim instance a run\n");
        std::exit(2);
    }
    taken = true;

    std::vector<const char *> args = {"tarvik_cosim"};
    for (unsigned int k = 0; k < info->sim_argc; ++k)
        args.push_back(info->sim_argv[k]);
    if (tarvik_bringup_args(static_cast<int>(args.size() - 1), args.data() + 1) != 0)
        std::exit(2);

    auto *harness = new Harness;
    harness->context = std::make_unique<VerilatedContext>();
    harness->context->commandArgs(static_cast<int>(args.size()), args.data());
    harness->top = std::make_unique<Vtarvik_cosim>(harness->context.get());
    harness->previous.assign(OutBits, 0);

    // Verilated flops start at zero and an asynchronous reset acts only on
    // its falling edge, so rst_n starts high here. A deck that holds rst_n
    // low from time zero then still resets the logic.
    harness->top->in_i = 1u << ResetBit;
    harness->top->eval();

    info->handle      = harness;
    info->step        = step;
    info->cleanup     = cleanup;
    info->in_fn       = accept_input;
    info->in_count    = InBits;
    info->out_count   = OutBits;
    info->inout_count = 0;
    info->method      = After_input;
}
