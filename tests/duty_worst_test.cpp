#include "scenario/crosscheck.h"

#include <gtest/gtest.h>

#include "support.h"

#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

namespace scenario = ebbage::scenario;
using ebbage::testing::expect_error;

namespace {

// the transient 0.010 above the switch model on one net and 0.015 below it on the other
const scenario::NetDuty above{"a_27_47", 0.500, 0.510};
const scenario::NetDuty below{"a_193_47", 0.300, 0.285};

}

TEST(DutyWorst, LargerDifferenceIsKeptInBothOrders) {
    EXPECT_NEAR(scenario::worst_difference({above, below}), 0.015, 1e-12);
    EXPECT_NEAR(scenario::worst_difference({below, above}), 0.015, 1e-12);
    EXPECT_NEAR(scenario::worst_difference({above}), 0.010, 1e-12);
    EXPECT_EQ(scenario::worst_difference({}), 0.0);
}

TEST(DutyWorst, ValueThatIsNoNumberIsRefusedInEitherPlace) {
    const scenario::NetDuty unmeasured{"a_761_289", 0.250, std::nan("")};
    const scenario::NetDuty unmodelled{"a_1108_47", std::nan(""), 0.250};
    const scenario::NetDuty endless{"CLK", 0.250, std::numeric_limits<double>::infinity()};
    for (const auto& garbled : {unmeasured, unmodelled, endless}) {
        expect_error<std::invalid_argument>([&] { scenario::worst_difference({above, below, garbled}); },
                                            {garbled.net, "not two numbers"});
        expect_error<std::invalid_argument>([&] { scenario::worst_difference({garbled, above, below}); },
                                            {garbled.net, "not two numbers"});
    }
}
