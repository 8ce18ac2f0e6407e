// ============================================================================
// check.hpp    minimal test registry for the measurement tests
// ============================================================================
#pragma once

#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& registry() {
    static std::vector<Case> cases;
    return cases;
}

struct Register {
    Register(const char* name, std::function<void()> body) { registry().push_back({name, std::move(body)}); }
};

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline void fail(const std::string& what, const char* file, int line) {
    std::ostringstream text;
    text << file << ":" << line << ": " << what;
    throw Failure(text.str());
}

}  // namespace check

#define TEST(name) \
    static void name(); \
    static check::Register name##_registered(#name, name); \
    static void name()

#define EXPECT(condition) \
    do { if (!(condition)) check::fail("expected " #condition, __FILE__, __LINE__); } while (0)

#define EXPECT_NEAR(actual, expected, tolerance) \
    do { \
        double a_ = (actual), e_ = (expected); \
        if (!(std::abs(a_ - e_) <= (tolerance))) { \
            std::ostringstream t_; t_ << #actual << " = " << a_ << ", expected " << e_ << " +- " << (tolerance); \
            check::fail(t_.str(), __FILE__, __LINE__); \
        } \
    } while (0)

#define EXPECT_THROWS(statement) \
    do { \
        bool threw_ = false; \
        try { statement; } catch (const check::Failure&) { throw; } catch (const std::exception&) { threw_ = true; } \
        if (!threw_) check::fail("expected an exception from " #statement, __FILE__, __LINE__); \
    } while (0)
