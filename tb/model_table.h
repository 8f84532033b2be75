#ifndef MODEL_TABLE_H
#define MODEL_TABLE_H

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

constexpr int kBoostCodes = 16;
constexpr int kCodes6 = 64;
constexpr int kTrimRange = 63;
constexpr int kTrimSteps = 2 * kTrimRange + 1;   // signed trim -63..+63
constexpr int kSlicers = 3;      // even, odd, error

struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Expect {
    std::string name;
    double low;
    double high;
};

struct ModelTable {
    std::string corner;
    double ui = 0.0;
    int before = -1;
    int after = -1;
    std::vector<double> victim[kBoostCodes];       // h[-before] .. h[after]
    std::vector<double> aggressor[2][kBoostCodes];
    unsigned aggressor_seed[2] = {0, 0};
    unsigned victim_seed = 0;
    double tap[kCodes6];
    double level[kCodes6];
    double trim[kSlicers][kTrimSteps];              // index s + kTrimRange
    double offset[kSlicers][kBoostCodes];
    double noise_mv = -1.0;                         // rms at the summer output
    double cal_leak = -1.0;
    double tap_settled = -1.0;                      // share of the tap-1 step settled at t*
    double decision_latency_ui = -1.0;              // newest bit of a capture, sample to logic
    double code_latency_ui = -1.0;                  // clk_word edge to the code at the blocks

    // case keys
    bool has_seed = false;
    uint64_t seed = 1;
    uint64_t partner_idle_delay = 1200;             // UI
    uint64_t partner_resume_delay = 1200;
    std::map<std::string, uint32_t> limits;
    bool has_poke = false;                          // one bus write before a status poll
    uint64_t poke_poll = 0;
    uint32_t poke_address = 0;
    uint32_t poke_value = 0;
    std::vector<Expect> expects;
};

ModelTable read_table(const std::string &path);

const char *slicer_name(int slicer);

#endif
