#include "lane.h"

#include <cmath>
#include <cstring>

namespace {

constexpr size_t kSymbolBuffer = 8192;

uint64_t splitmix(uint64_t &state) {
    uint64_t z = (state += 0x9E3779B97F4A7C15ull);
    z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
    z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
    return z ^ (z >> 31);
}

uint64_t rotate(uint64_t value, int count) { return (value << count) | (value >> (64 - count)); }

}  // namespace

bool Codes::operator==(const Codes &other) const {
    return boost == other.boost && tap == other.tap && level == other.level && trim[0] == other.trim[0] &&
           trim[1] == other.trim[1] && trim[2] == other.trim[2] && cal == other.cal &&
           idle_request == other.idle_request;
}

int trim_from_code(unsigned code) {
    int magnitude = (int)(code & 0x1F);
    return (code & 0x20) ? -magnitude : magnitude;
}

// PRBS-7, x^7 + x^6 + 1, as model/measure.py generates it
int Prbs7::next() {
    int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
    state_ = ((state_ << 1) | (unsigned)bit) & 0x7F;
    return bit;
}

// xoshiro256** and Box-Muller, so a seed gives the same noise with any compiler
Gaussian::Gaussian(uint64_t seed) {
    for (uint64_t &word : state_)
        word = splitmix(seed);
}

uint64_t Gaussian::raw() {
    uint64_t result = rotate(state_[1] * 5, 7) * 9;
    uint64_t shifted = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= shifted;
    state_[3] = rotate(state_[3], 45);
    return result;
}

double Gaussian::next() {
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    double uniform1 = ((raw() >> 11) + 1.0) * 0x1.0p-53;   // (0, 1]
    double uniform2 = (raw() >> 11) * 0x1.0p-53;
    double radius = std::sqrt(-2.0 * std::log(uniform1));
    spare_ = radius * std::sin(2.0 * M_PI * uniform2);
    spare_ready_ = true;
    return radius * std::cos(2.0 * M_PI * uniform2);
}

Lane::Lane(const ModelTable &table, uint64_t seed)
    : table_(table),
      width_(table.before + table.after + 1),
      victim_prbs_(table.victim_seed),
      aggressor_prbs_{Prbs7(table.aggressor_seed[0]), Prbs7(table.aggressor_seed[1])},
      noise_(seed) {
    for (int code = 0; code < kBoostCodes; ++code) {
        victim_[code].assign(table.victim[code].rbegin(), table.victim[code].rend());
        for (int which = 0; which < 2; ++which)
            aggressor_[which][code].assign(table.aggressor[which][code].rbegin(), table.aggressor[which][code].rend());
    }

    // The window holds bits -after .. +before; the line is quiet before bit 0.
    for (auto &buffer : symbols_)
        buffer.assign(kSymbolBuffer + width_, 0.0);
    for (int index = table.after; index < width_; ++index) {
        uint64_t bit = (uint64_t)(index - table.after);
        for (int source = 0; source < 3; ++source)
            symbols_[source][index] = symbol(source, bit);
    }
}

double Lane::symbol(int source, uint64_t bit) {
    if (source > 0)
        return aggressor_prbs_[source - 1].next() ? 1.0 : -1.0;
    while (!partner_events_.empty() && partner_events_.front().first <= bit) {
        partner_idle_ = partner_events_.front().second;
        partner_events_.pop_front();
    }
    // The partner's pattern generator runs on while its output is idle, so the victim keeps
    // the alignment with the aggressors that the table's seeds give.
    double sent = victim_prbs_.next() ? 1.0 : -1.0;
    return partner_idle_ ? 0.0 : sent;
}

void Lane::advance() {
    ++start_;
    if (start_ + width_ > symbols_[0].size()) {
        for (auto &buffer : symbols_)
            std::memmove(buffer.data(), buffer.data() + start_, (width_ - 1) * sizeof(double));
        start_ = 0;
    }
    uint64_t newest = bit_ + 1 + table_.before;
    for (int source = 0; source < 3; ++source)
        symbols_[source][start_ + width_ - 1] = symbol(source, newest);
}

// Summer output for the bit in the middle of the window, before the tap, offsets and noise.
double Lane::summer(int code, bool cal) {
    const double *victim = victim_[code].data();
    const double *first = aggressor_[0][code].data();
    const double *second = aggressor_[1][code].data();
    const double *a = symbols_[0].data() + start_;
    const double *x1 = symbols_[1].data() + start_;
    const double *x2 = symbols_[2].data() + start_;
    double sum = 0.0;
    for (int index = 0; index < width_; ++index)
        sum += victim[index] * a[index] + first[index] * x1[index] + second[index] * x2[index];
    return cal ? table_.cal_leak * sum : sum;
}

Capture Lane::capture(const Codes &codes) {
    // LINK PARTNER
    if (codes.idle_request != request_) {
        request_ = codes.idle_request;
        uint64_t when = bit_ + (request_ ? table_.partner_idle_delay : table_.partner_resume_delay);
        if (!partner_events_.empty() && when < partner_events_.back().first)
            when = partner_events_.back().first;
        partner_events_.emplace_back(when, request_);
    }

    // EIGHT BITS
    Capture result;
    const double tap = codes.cal ? 0.0 : table_.tap[codes.tap];
    for (int position = 0; position < 8; ++position) {
        int slicer = position & 1;   // even slicer on d[0], d[2], ...
        double y = summer(codes.boost, codes.cal) - tap * last_decision_;
        double z = y + table_.offset[slicer][codes.boost] + table_.trim[slicer][codes.trim[slicer] + 31] +
                   table_.noise_sigma * noise_.next();
        int decided = z > 0.0 ? 1 : 0;
        result.d |= (uint8_t)(decided << position);

        // The error slicer sits on the even summer and samples the bit on d[0].
        if (position == 0) {
            double e = y + table_.offset[2][codes.boost] + table_.trim[2][codes.trim[2] + 31] +
                       table_.noise_sigma * noise_.next();
            result.err = e > table_.level[codes.level] ? 1 : 0;
        }

        last_decision_ = decided ? 1 : -1;
        advance();
        ++bit_;
    }
    return result;
}
