// d_cosim shim for Verilator tops

#include <cstdint>
#include <vector>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// Hold the context and the last output levels in each instance. The stock
// shim frees its context at the end of setup and keeps one static table of
// output levels, which two instances of the same library would share.
struct Instance {
    VerilatedContext context;
    Vlng *model = nullptr;
    std::vector<unsigned char> previous;
    bool started = false;
};

// Count the bits of each vector
#define VL_DATA(size, name, msb, lsb) + (msb - lsb + 1)
#define VL_WIDE(name, msb, lsb, words) + (msb - lsb + 1)
static const unsigned int input_bits = 0
#include "inputs.h"
    ;
static const unsigned int output_bits = 0
#include "outputs.h"
    ;
#undef VL_DATA
#undef VL_WIDE

// Take one input bit, where index 0 is the vector's most significant bit
static void accept_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    Instance *instance = static_cast<Instance *>(info->handle);
    Vlng *top = instance->model;

    // Verilator is two-state, so an unknown input keeps the old level
    if (value->state == UNKNOWN)
        return;

#define VL_DATA(size, name, msb, lsb)                                \
    if (index <= unsigned(msb - lsb)) {                              \
        uint64_t mask = uint64_t(1) << (msb - lsb - index);          \
        if (value->state == ONE)                                     \
            top->name = top->name | mask;                            \
        else                                                         \
            top->name = top->name & ~mask;                           \
        return;                                                      \
    }                                                                \
    index -= msb - lsb + 1;

    // A vector over 64 bits is an array of 32-bit words, least significant word first
#define VL_WIDE(name, msb, lsb, words)                               \
    if (index <= unsigned(msb - lsb)) {                              \
        unsigned int bit = msb - lsb - index;                        \
        uint32_t mask = uint32_t(1) << (bit % 32);                   \
        if (value->state == ONE)                                     \
            top->name[bit / 32] |= mask;                             \
        else                                                         \
            top->name[bit / 32] &= ~mask;                            \
        return;                                                      \
    }                                                                \
    index -= msb - lsb + 1;
#include "inputs.h"
#undef VL_DATA
#undef VL_WIDE
}

// Evaluate and post the output bits that changed
static void step(struct co_info *info)
{
    Instance *instance = static_cast<Instance *>(info->handle);
    Vlng *top = instance->model;
    Digital_t value = {ZERO, STRONG};
    unsigned int index = 0;

    top->eval();

    // Post every bit once, so that none stays undriven until it first changes
#define VL_DATA(size, name, msb, lsb)                                \
    for (int bit = msb - lsb; bit >= 0; --bit, ++index) {            \
        unsigned char level = (uint64_t(top->name) >> bit) & 1;      \
        if (!instance->started || level != instance->previous[index]) { \
            instance->previous[index] = level;                       \
            value.state = level ? ONE : ZERO;                        \
            (*info->out_fn)(info, index, &value);                    \
        }                                                            \
    }
#define VL_WIDE(name, msb, lsb, words)                               \
    for (int bit = msb - lsb; bit >= 0; --bit, ++index) {            \
        unsigned char level = (top->name[bit / 32] >> (bit % 32)) & 1; \
        if (!instance->started || level != instance->previous[index]) { \
            instance->previous[index] = level;                       \
            value.state = level ? ONE : ZERO;                        \
            (*info->out_fn)(info, index, &value);                    \
        }                                                            \
    }
#include "outputs.h"
#undef VL_DATA
#undef VL_WIDE
    instance->started = true;
}

static void cleanup(struct co_info *info)
{
    Instance *instance = static_cast<Instance *>(info->handle);

    if (instance) {
        instance->model->final();
        delete instance->model;
        delete instance;
        info->handle = nullptr;
    }
}

extern "C" void Cosim_setup(struct co_info *info)
{
    Instance *instance = new Instance;

    instance->model = new Vlng{&instance->context};
    instance->previous.assign(output_bits, 0);
    info->handle = instance;
    info->step = step;
    info->cleanup = cleanup;
    info->in_fn = accept_input;
    info->in_count = input_bits;
    info->out_count = output_bits;
    info->inout_count = 0;
    info->method = After_input;
}
