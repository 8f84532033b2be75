#ifndef LANE_H
#define LANE_H

#include <cstdint>
#include <deque>
#include <utility>
#include <vector>

#include "model_table.h"

struct Codes {
    int boost = 0;
    int tap = 0;
    int level = 0;
    int trim[kSlicers] = {0, 0, 0};   // signed
    bool cal = false;
    bool idle_request = false;

    bool operator==(const Codes &other) const;
};

int trim_from_code(unsigned code);

class Prbs7 {
public:
    explicit Prbs7(unsigned state) : state_(state) {}
    int next();

private:
    unsigned state_;
};

class Gaussian {
public:
    explicit Gaussian(uint64_t seed);
    double next();

private:
    uint64_t state_[4];
    bool spare_ready_ = false;
    double spare_ = 0.0;
    uint64_t raw();
};

struct Capture {
    uint8_t d = 0;     // d[0] oldest
    uint8_t err = 0;
    int live_cal_bits = 0;   // decided under cal while the partner sent
};

constexpr int kCaptureBits = 8;

// The analog side of the lane, one bit at a time: transmitters, channel cursors, tap, trims,
// offsets, noise, the calibration short and the link partner.
class Lane {
public:
    Lane(const ModelTable &table, uint64_t seed);

    // Eight bits, each decided under its own codes; the partner follows idle_request.
    Capture capture(const Codes (&codes)[kCaptureBits], bool idle_request);
    Capture capture(const Codes &codes);

    uint64_t bits() const { return bit_; }
    bool partner_idle() const { return partner_idle_; }

private:
    const ModelTable &table_;
    int width_;
    std::vector<double> victim_[kBoostCodes];          // reversed: oldest symbol first
    std::vector<double> aggressor_[2][kBoostCodes];
    std::vector<double> symbols_[3];                   // victim, aggressor 1, aggressor 2
    size_t start_ = 0;                                 // oldest symbol of the window
    Prbs7 victim_prbs_;
    Prbs7 aggressor_prbs_[2];
    Gaussian noise_;
    uint64_t bit_ = 0;                                 // next bit to decide
    int decisions_[3] = {-1, -1, -1};                  // d(n-1), d(n-2), d(n-3)

    bool request_ = false;
    bool partner_idle_ = false;
    std::deque<std::pair<uint64_t, bool>> partner_events_;

    double summer(int code, bool cal);
    void advance();
    double symbol(int source, uint64_t bit);
};

#endif
