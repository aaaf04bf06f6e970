// Verilated loop logic

#include "logic.hpp"

#include "Vbosun_logic.h"
#include "Vbosun_logic___024root.h"
#include "verilated.h"
#ifdef BOSUN_LOGIC_TRACE
#include "verilated_vcd_c.h"
#endif

#include <bitset>
#include <cmath>
#include <cstdint>

namespace bosun::model {

namespace {

// Pick each divider's own control nets where the logic has them
template <class Core>
auto modulus_a(const Core& core, int) -> decltype(int(core.n_a)) { return core.n_a; }
template <class Core>
int modulus_a(const Core& core, long) { return core.n; }
template <class Core>
auto modulus_b(const Core& core, int) -> decltype(int(core.n_b)) { return core.n_b; }
template <class Core>
int modulus_b(const Core& core, long) { return core.n; }
template <class Core>
auto arm_a(const Core& core, int) -> decltype(bool(core.arm_a)) { return core.arm_a; }
template <class Core>
bool arm_a(const Core& core, long) { return core.arm; }
template <class Core>
auto arm_b(const Core& core, int) -> decltype(bool(core.arm_b)) { return core.arm_b; }
template <class Core>
bool arm_b(const Core& core, long) { return core.arm; }

}  // namespace

bool Codes::operator==(const Codes& other) const {
    return enable == other.enable && coarse == other.coarse && fine == other.fine &&
           kick_slow == other.kick_slow && kick_fast == other.kick_fast && kick_offset == other.kick_offset &&
           n_a == other.n_a &&
           n_b == other.n_b && arm_a == other.arm_a && arm_b == other.arm_b && clear == other.clear &&
           lock == other.lock && cal_fail == other.cal_fail && reg_rdata == other.reg_rdata;
}

// VCD of the logic, in picoseconds from the first evaluation it sees
// The VCD takes one dump per instant, and the model evaluates several times at one instant, so
// each instant is written once the next one begins. OpenSTA divides toggles by the VCD's last
// time, so the dump starts at 0.
#ifdef BOSUN_LOGIC_TRACE
struct Logic::Recorder {
    VerilatedVcdC vcd;
    double origin = -1;
    std::uint64_t held_time = 0;
    bool held = false;

    void advance(double time) {
        if (origin < 0)
            origin = time;
        auto now = static_cast<std::uint64_t>(std::llround((time - origin) / 1e-12));
        if (held && now > held_time)
            vcd.dump(held_time);
        held_time = now;
        held = true;
    }
    ~Recorder() {
        if (held)
            vcd.dump(held_time);
        vcd.close();
    }
};
#else
struct Logic::Recorder {};
#endif

Logic::Logic() : context(std::make_unique<VerilatedContext>()) {
#ifdef BOSUN_LOGIC_TRACE
    context->traceEverOn(true);
#endif
    core = std::make_unique<Vbosun_logic>(context.get(), "bosun_logic");
}

// Point the thread at this model's context before the model goes, because the model's scopes
// unregister from the thread's context and another model's may be current or already gone
Logic::~Logic() {
    Verilated::threadContextp(context.get());
    recorder.reset();
    core->final();
    core.reset();
}

#ifdef BOSUN_LOGIC_TRACE
void Logic::trace(const std::string& path) {
    recorder = std::make_unique<Recorder>();
    core->trace(&recorder->vcd, 99);
    recorder->vcd.open(path.c_str());
    if (!recorder->vcd.isOpen())
        throw Error("cannot open " + path);
}
#else
void Logic::trace(const std::string&) {
    throw Error("the logic was built without VCD tracing (BOSUN_LOGIC_TRACE)");
}
#endif

Codes Logic::evaluate(const LogicInputs& inputs, double time) {
#ifdef BOSUN_LOGIC_TRACE
    if (recorder)
        recorder->advance(time);
#else
    (void)time;
#endif
    bool falling = core->ref_clk && !inputs.ref;
    core->rst_n = inputs.rst_n;
    core->fb_a = inputs.fb_a;
    core->fb_b = inputs.fb_b;
    core->slow = inputs.slow;
    core->fast = inputs.fast;
    core->disagree = inputs.disagree;
    core->mismatch = inputs.mismatch;
    core->reg_we = inputs.reg_we;
    core->reg_addr = inputs.reg_addr & 0xf;
    core->reg_wdata = inputs.reg_wdata & 0xffff;

    // Read the offset that a REF fall is about to register, with the new inputs but REF still high
    if (falling) {
        core->eval();
        kick_offset = core->rootp->bosun_logic__DOT__filter__DOT__offset;
    }
    if (!inputs.rst_n)
        kick_offset = 0;
    core->ref_clk = inputs.ref;
    core->eval();

    // Count the thermometer segments, each 16 LSB of load
    Codes codes;
    codes.enable = core->dco_en;
    codes.coarse = core->coarse;
    codes.fine = 16 * static_cast<int>(std::bitset<15>(core->fine_therm).count()) + core->fine_bin;
    codes.kick_slow = core->kick_slow;
    codes.kick_fast = core->kick_fast;
    codes.kick_offset = kick_offset;
    codes.n_a = modulus_a(*core, 0);
    codes.n_b = modulus_b(*core, 0);
    codes.arm_a = arm_a(*core, 0);
    codes.arm_b = arm_b(*core, 0);
    codes.clear = core->clear;
    codes.lock = core->lock;
    codes.cal_fail = core->cal_fail;
    codes.reg_rdata = core->reg_rdata;
    return codes;
}

}  // namespace bosun::model
