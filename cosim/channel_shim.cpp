// pier-slope: the link between ngspice's XSPICE d_cosim device and the Verilated
// top channel_logic (one input vector vin, one output vector vout).
//
// Why the project carries its own: the output vector is 16N + 9 bits (73 at
// N = 4, 137 at N = 8), so Verilator declares it as a wide array (VL_OUTW), and a
// per-bit access written for ports of at most 32 bits neither compiles nor reads
// it. Here every bit is read and written through one pair of helpers that take
// scalar and wide ports alike.
//
// Bit order, both vectors: d_cosim index 0 (the first pin listed in the deck's
// instance line) is the vector's MSB. COSIM_IN_BITS and COSIM_OUT_BITS are given
// by the Makefile (N + 17 and 16N + 9).
//
// The top has no delays (built without --timing): it evaluates after each input
// change, and every output bit whose value changed is reported to ngspice. All
// outputs are reported at the first evaluation, so none starts undefined.

#include <cstdint>
#include <cstddef>
#include <memory>
#include <vector>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"  // Digital_t
#include "ngspice/cosim.h"    // struct co_info, Cosim_setup

#ifndef COSIM_IN_BITS
#error "COSIM_IN_BITS must be defined (width of vin)"
#endif
#ifndef COSIM_OUT_BITS
#error "COSIM_OUT_BITS must be defined (width of vout)"
#endif

namespace {

// ---- bit access, scalar ports (CData, SData, IData, QData) ----------------------
template <typename T>
inline bool get_bit(const T &v, unsigned i) {
  return ((static_cast<uint64_t>(v) >> i) & 1u) != 0;
}
template <typename T>
inline void set_bit(T &v, unsigned i, bool b) {
  const T mask = static_cast<T>(static_cast<uint64_t>(1) << i);
  v = b ? static_cast<T>(v | mask) : static_cast<T>(v & ~mask);
}

// ---- bit access, wide ports (VlWide<W>: W words of 32 bits, word 0 = LSBs) --------
template <std::size_t W>
inline bool get_bit(const VlWide<W> &v, unsigned i) {
  return ((v[i / 32] >> (i % 32)) & 1u) != 0;
}
template <std::size_t W>
inline void set_bit(VlWide<W> &v, unsigned i, bool b) {
  const EData mask = static_cast<EData>(1u) << (i % 32);
  if (b) v[i / 32] |= mask;
  else v[i / 32] &= ~mask;
}

// One instance of the device: its own context, model and last reported outputs.
struct Instance {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vlng> top;
  std::vector<signed char> reported;  // -1: not yet reported
};

void accept_input(struct co_info *pinfo, unsigned int index, Digital_t *vp) {
  Instance *inst = static_cast<Instance *>(pinfo->handle);
  if (index >= COSIM_IN_BITS) return;       // out of range: ignore
  if (vp->state == UNKNOWN) return;         // two-state model: keep the old value
  set_bit(inst->top->vin, COSIM_IN_BITS - 1 - index, vp->state == ONE);
}

void step(struct co_info *pinfo) {
  Instance *inst = static_cast<Instance *>(pinfo->handle);
  inst->top->eval();
  for (unsigned index = 0; index < COSIM_OUT_BITS; ++index) {
    const bool bit = get_bit(inst->top->vout, COSIM_OUT_BITS - 1 - index);
    const signed char now = bit ? 1 : 0;
    if (inst->reported[index] != now) {
      inst->reported[index] = now;
      Digital_t out = {bit ? ONE : ZERO, STRONG};
      (*pinfo->out_fn)(pinfo, index, &out);
    }
  }
}

void cleanup(struct co_info *pinfo) {
  Instance *inst = static_cast<Instance *>(pinfo->handle);
  if (inst) {
    inst->top->final();
    delete inst;
    pinfo->handle = nullptr;
  }
}

}  // namespace

extern "C" void Cosim_setup(struct co_info *pinfo) {
  Instance *inst = new Instance;
  inst->context.reset(new VerilatedContext);
  inst->context->debug(0);
  inst->top.reset(new Vlng{inst->context.get()});
  inst->reported.assign(COSIM_OUT_BITS, -1);

  pinfo->handle = inst;
  pinfo->in_count = COSIM_IN_BITS;
  pinfo->out_count = COSIM_OUT_BITS;
  pinfo->inout_count = 0;
  pinfo->in_fn = accept_input;
  pinfo->step = step;
  pinfo->cleanup = cleanup;
  pinfo->method = After_input;  // a model without delays acts only on input
}
