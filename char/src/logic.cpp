#include "logic.hpp"

#include <algorithm>
#include <cctype>
#include <functional>

namespace zarth::charlib {

namespace {

using Node = Expression::Node;
using NodePtr = std::shared_ptr<Node>;

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePtr parse()
    {
        NodePtr root = parse_or();
        skip();
        if (at_ < text_.size())
            fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return root;
    }

private:
    const std::string& text_;
    std::size_t at_ = 0;

    [[noreturn]] void fail(const std::string& what) const
    {
        throw ExpressionError("function \"" + text_ + "\": " + what + " at column " + std::to_string(at_ + 1));
    }

    void skip()
    {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool take(char c)
    {
        skip();
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }

    static NodePtr make(char op, std::vector<NodePtr> args)
    {
        auto node = std::make_shared<Node>();
        node->op = op;
        node->args = std::move(args);
        return node;
    }

    NodePtr parse_or()
    {
        NodePtr left = parse_xor();
        while (take('|') || take('+'))
            left = make('|', {left, parse_xor()});
        return left;
    }

    NodePtr parse_xor()
    {
        NodePtr left = parse_and();
        while (take('^'))
            left = make('^', {left, parse_and()});
        return left;
    }

    NodePtr parse_and()
    {
        NodePtr left = parse_unary();
        while (take('&') || take('*'))
            left = make('&', {left, parse_unary()});
        return left;
    }

    NodePtr parse_unary()
    {
        if (take('!'))
            return make('!', {parse_unary()});
        NodePtr node = parse_primary();
        while (take('\''))
            node = make('!', {node});
        return node;
    }

    NodePtr parse_primary()
    {
        skip();
        if (take('(')) {
            NodePtr inner = parse_or();
            if (!take(')'))
                fail("missing ')'");
            return inner;
        }
        if (at_ >= text_.size())
            fail("an operand is missing");
        const char c = text_[at_];
        if (c == '0' || c == '1') {
            ++at_;
            auto node = std::make_shared<Node>();
            node->op = 'c';
            node->value = c == '1';
            return node;
        }
        if (!(std::isalpha(static_cast<unsigned char>(c)) || c == '_'))
            fail("unexpected '" + std::string(1, c) + "'");
        const std::size_t start = at_;
        while (at_ < text_.size()
               && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        auto node = std::make_shared<Node>();
        node->op = 'n';
        node->name = text_.substr(start, at_ - start);
        return node;
    }
};

bool eval_node(const Node& node, const std::map<std::string, bool>& values)
{
    switch (node.op) {
    case 'c':
        return node.value;
    case 'n': {
        const auto found = values.find(node.name);
        if (found == values.end())
            throw ExpressionError("no value for " + node.name);
        return found->second;
    }
    case '!':
        return !eval_node(*node.args[0], values);
    case '&':
        return eval_node(*node.args[0], values) && eval_node(*node.args[1], values);
    case '|':
        return eval_node(*node.args[0], values) || eval_node(*node.args[1], values);
    default:
        return eval_node(*node.args[0], values) != eval_node(*node.args[1], values);
    }
}

void collect(const Node& node, std::set<std::string>& names)
{
    if (node.op == 'n')
        names.insert(node.name);
    for (const auto& arg : node.args)
        collect(*arg, names);
}

} // namespace

bool Expression::eval(const std::map<std::string, bool>& values) const
{
    return eval_node(*root_, values);
}

std::set<std::string> Expression::names() const
{
    std::set<std::string> names;
    collect(*root_, names);
    return names;
}

Expression parse_expression(const std::string& text)
{
    return Expression(Parser(text).parse());
}

std::vector<SideState> side_states(const Expression& function, const std::vector<std::string>& inputs,
                                   const std::string& pin)
{
    std::vector<std::string> others;
    for (const auto& input : inputs)
        if (input != pin)
            others.push_back(input);
    if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
        throw ExpressionError(pin + " is no input");

    std::vector<SideState> states;
    const std::size_t count = std::size_t{1} << others.size();
    for (std::size_t code = 0; code < count; ++code) {
        SideState state;
        for (std::size_t i = 0; i < others.size(); ++i)
            state.values[others[i]] = (code >> i) & 1;
        auto values = state.values;
        values[pin] = false;
        const bool low = function.eval(values);
        values[pin] = true;
        const bool high = function.eval(values);
        if (low == high)
            continue;
        state.output_follows = high;
        states.push_back(state);
    }
    return states;
}

Sense sense_of(const std::vector<SideState>& states)
{
    const bool follows = std::any_of(states.begin(), states.end(), [](const SideState& s) { return s.output_follows; });
    const bool inverts = std::any_of(states.begin(), states.end(), [](const SideState& s) { return !s.output_follows; });
    if (follows && inverts)
        return Sense::non_unate;
    return follows ? Sense::positive : Sense::negative;
}

std::string when_text(const std::map<std::string, bool>& values)
{
    std::string text;
    for (const auto& [name, value] : values) {
        if (!text.empty())
            text += "&";
        text += (value ? "" : "!") + name;
    }
    return text;
}

} // namespace zarth::charlib
