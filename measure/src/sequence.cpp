#include "sequence.hpp"

#include "numbers.hpp"

#include <algorithm>
#include <cstdlib>
#include <regex>

// x^7 + x^6 + 1 in Fibonacci form. Each new bit is the one sent six bits ago
// XOR the one sent seven bits ago, and the seed holds the last seven bits sent.
std::vector<int> prbs7(long count, int seed)
{
    if (seed < 1 || seed > 0x7F)
        throw UsageError("prbs7 seed must be 1 to 0x7F");
    std::vector<int> bits;
    bits.reserve(static_cast<std::size_t>(count));
    unsigned state = static_cast<unsigned>(seed);
    for (long index = 0; index < count; ++index) {
        unsigned bit = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | bit) & 0x7Fu;
        bits.push_back(static_cast<int>(bit));
    }
    return bits;
}

int parse_seed(const std::string& text)
{
    static const std::regex pattern(R"(0[xX][0-9a-fA-F]{1,2}|\d{1,3})");
    if (!std::regex_match(text, pattern))
        throw UsageError("not a seed: '" + text + "'");
    return static_cast<int>(std::strtol(text.c_str(), nullptr, 0));
}

// prbs7, prbs7:REPEATS or a literal string of 0 and 1
std::vector<int> bit_source(const std::string& text, int seed)
{
    static const std::regex prbs_pattern(R"(prbs7(:(\d{1,5}))?)");
    static const std::regex literal_pattern(R"([01]+)");
    std::smatch match;
    if (std::regex_match(text, match, prbs_pattern)) {
        long repeats = match[2].matched ? std::strtol(match[2].str().c_str(), nullptr, 10) : 1;
        if (repeats < 1)
            throw UsageError("prbs7 repeat count must be at least 1");
        return prbs7(repeats * prbs7_period, seed);
    }
    if (std::regex_match(text, literal_pattern)) {
        std::vector<int> bits;
        for (char letter : text) bits.push_back(letter == '1');
        return bits;
    }
    throw UsageError("bit source must be prbs7, prbs7:REPEATS or a string of 0 and 1, not '" + text + "'");
}

// One period of a periodic expectation
std::vector<int> expected_sequence(const std::string& text, int seed)
{
    if (text == "prbs7") return prbs7(prbs7_period, seed);
    if (text.rfind("prbs7:", 0) == 0)
        throw UsageError("an expected sequence is periodic already, give prbs7 without a repeat count");
    return bit_source(text, seed);
}

std::vector<int> select_bits(const std::vector<int>& source, long stride, long offset, long count)
{
    long length = static_cast<long>(source.size());
    if (stride < 1)
        throw UsageError("stride must be at least 1");
    if (offset < 0 || offset >= length)
        throw UsageError("offset " + std::to_string(offset) + " lies outside the " + std::to_string(length)
                         + " source bits");
    long available = (length - offset + stride - 1) / stride;
    if (count < 0) count = available;
    if (count < 1 || count > available)
        throw UsageError("count " + std::to_string(count) + " asked, the source gives "
                         + std::to_string(available) + " bits at this stride and offset");

    std::vector<int> bits;
    for (long index = 0; index < count; ++index)
        bits.push_back(source[static_cast<std::size_t>(offset + index * stride)]);
    return bits;
}

// Fewest errors over exactly count bits, for every offset of the expected
// sequence and every start sample within its first period. Ties keep the
// earliest start sample, then the lowest expected offset.
Alignment align(const std::vector<int>& sampled, const std::vector<int>& expected, long count)
{
    long period = static_cast<long>(expected.size());
    long samples = static_cast<long>(sampled.size());
    if (period < 1)
        throw MeasureError("empty expected sequence");
    if (count < 1)
        throw MeasureError("no bits to compare");
    if (samples < count)
        throw MeasureError(std::to_string(samples) + " samples, " + std::to_string(count) + " needed");

    Alignment best;
    best.errors = count + 1;
    best.bits = count;
    long starts = std::min(period, samples - count + 1);
    for (long start = 0; start < starts && best.errors > 0; ++start) {
        for (long offset = 0; offset < period && best.errors > 0; ++offset) {
            long errors = 0;
            for (long index = 0; index < count && errors < best.errors; ++index)
                if (sampled[static_cast<std::size_t>(start + index)]
                    != expected[static_cast<std::size_t>((offset + index) % period)])
                    ++errors;
            if (errors < best.errors) {
                best.errors = errors;
                best.sample_offset = start;
                best.expect_offset = offset;
            }
        }
    }
    return best;
}

// The first count bits sent: prbs7 runs on from its seed, and a literal string must hold them all.
std::vector<int> sent_sequence(const std::string& text, int seed, long count)
{
    if (count < 1)
        throw UsageError("count must be at least 1");
    if (text == "prbs7") return prbs7(count, seed);
    std::vector<int> bits = bit_source(text, seed);
    if (static_cast<long>(bits.size()) < count)
        throw UsageError(std::to_string(bits.size()) + " bits given to compare, " + std::to_string(count) + " needed");
    bits.resize(static_cast<std::size_t>(count));
    return bits;
}

// Sample offset + k against bit k sent, with no search. A missing sample is an error of the input.
Alignment compare_in_position(const std::vector<int>& sampled, const std::vector<int>& sent, long offset, long count)
{
    long samples = static_cast<long>(sampled.size());
    if (offset < 0)
        throw UsageError("offset must not be negative");
    if (count < 1 || static_cast<long>(sent.size()) < count)
        throw MeasureError("no bits to compare");
    if (samples < offset + count)
        throw MeasureError(std::to_string(samples) + " samples, " + std::to_string(offset + count)
                           + " needed at offset " + std::to_string(offset));

    Alignment result;
    result.bits = count;
    result.sample_offset = offset;
    for (long index = 0; index < count; ++index)
        if (sampled[static_cast<std::size_t>(offset + index)] != sent[static_cast<std::size_t>(index)])
            ++result.errors;
    return result;
}

std::string bit_string(const std::vector<int>& bits)
{
    std::string text;
    for (int bit : bits) text += bit ? '1' : '0';
    return text;
}
