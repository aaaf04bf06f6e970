// Verilated loop logic
#pragma once

#include "parameters.hpp"

#include <memory>
#include <string>

class Vbosun_logic;
class VerilatedContext;

namespace bosun::model {

struct LogicInputs {
    bool ref = false, rst_n = true;
    bool fb_a = false, fb_b = false;
    bool slow = false, fast = false, disagree = false, mismatch = false;
    bool reg_we = false;
    int reg_addr = 0, reg_wdata = 0;
};

// Outputs decoded to codes; today's logic drives one modulus and one arm for both dividers
struct Codes {
    bool enable = false;
    int coarse = 0, fine = 0, kick_slow = 0, kick_fast = kick_half;
    int kick_offset = 0;  // the part of kick_slow that carries the integral's fraction in lock
    int n_a = 20, n_b = 20;
    bool arm_a = false, arm_b = false, clear = false, lock = false, cal_fail = false;
    int reg_rdata = 0;

    bool operator==(const Codes& other) const;
    bool operator!=(const Codes& other) const { return !(*this == other); }
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    // `time` in seconds places the evaluation in a VCD once trace() has opened one
    Codes evaluate(const LogicInputs& inputs, double time = 0);

    // Dump every net to a VCD from now on; needs a build with BOSUN_LOGIC_TRACE
    void trace(const std::string& path);

private:
    struct Recorder;

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vbosun_logic> core;
    std::unique_ptr<Recorder> recorder;
    int kick_offset = 0;
};

}  // namespace bosun::model
