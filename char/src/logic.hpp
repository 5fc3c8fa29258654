#pragma once

#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace zarth::charlib {

struct ExpressionError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Liberty function: ! ' & * | + ^ ( ) 0 1 and pin names
class Expression {
public:
    struct Node {
        char op = 0; // n: name, c: constant, !, &, |, ^
        std::string name;
        bool value = false;
        std::vector<std::shared_ptr<Node>> args;
    };

    explicit Expression(std::shared_ptr<Node> root) : root_(std::move(root)) {}

    bool eval(const std::map<std::string, bool>& values) const;
    std::set<std::string> names() const;

private:
    std::shared_ptr<Node> root_;
};

Expression parse_expression(const std::string& text);

enum class Sense { positive, negative, non_unate };

struct SideState {
    std::map<std::string, bool> values;
    bool output_follows = true; // output rises with the input
};

// side states of the other inputs under which the output follows pin
std::vector<SideState> side_states(const Expression& function, const std::vector<std::string>& inputs,
                                   const std::string& pin);

Sense sense_of(const std::vector<SideState>& states);

std::string when_text(const std::map<std::string, bool>& values);

} // namespace zarth::charlib
