// The link around the Verilator model of rx_logic
#pragma once

#include <array>
#include <memory>
#include <vector>

#include "jelvar/linksim.hpp"

class Vrx_logic;

namespace jelvar {

struct TrainingSetup {
    std::vector<FrequencyResponse> response;  // per boost code
    std::vector<Compression> compression;     // per boost code
    int boost = 0;
    LinkConfig link;                          // response and compression come from the boost
    double cap_us = 60.0;                     // simulated time cap
    double trace_step_ns = 16.0;
};

class LogicLink {
public:
    LogicLink(const LinkConfig& config, const LatchTable& table);
    ~LogicLink();

    // rst_n low for some clk2g cycles, then released; time counts from the release
    void reset();
    // one clk2g cycle: eight symbols in, da and db clocked in, codes and idle back
    void cycle();
    void write_register(int address, int data);

    LinkSim& link() { return link_; }
    Vrx_logic& logic() { return *logic_; }
    std::uint64_t cycles() const { return cycles_; }
    double time_ns() const { return 0.5 * double(cycles_); }
    bool done() const;
    int status() const;
    int boost() const;

private:
    void clock(int edges);

    LinkSim link_;
    std::unique_ptr<Vrx_logic> logic_;
    std::uint64_t cycles_ = 0;
};

// rx_valid, where given, takes the logic's rx_valid as training ends or the cap is reached
TrainingResult train_logic(const TrainingSetup& setup, const LatchTable& table,
                           bool* rx_valid = nullptr);

struct OffsetCalibration {
    bool calibrated = false;     // cal_idle fell with training still running
    int status = 0;              // the logic's train_status when cal_idle fell
    double time_us = 0.0;        // from reset release to the fall of cal_idle
    std::array<int, 6> codes{};  // on the last cycle with cal_idle high
};

// The first training step alone, from reset with the boost register at its reset value,
// until cal_idle falls or cap_us has passed. The transmitter is idle while cal_idle is high.
OffsetCalibration calibrate_offsets(const LinkConfig& config, const LatchTable& table,
                                    double cap_us = 10.0);

}  // namespace jelvar
