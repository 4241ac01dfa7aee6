# encoding: utf-8

# Routing of a cell's own nets on Metal2 and Metal3 over a grid of columns,
# half a gate pitch apart, and horizontal tracks. Metal3 runs along the
# tracks only and Metal2 also between them. Two nets never hold neighbouring
# columns of one track on one layer, which keeps 0.29 um via pads 0.21 um
# apart. The nets negotiate for nodes (PathFinder) until none is shared.

module Tracks
  # one place where a pin can take its Via1 down to Metal1, with the pad that
  # the cell draws there
  Candidate = Struct.new(:column, :track, :pad)
  Pin = Struct.new(:net, :name, :candidates)
  Route = Struct.new(:net, :nodes, :edges, :via1, :via2, :landings)

  class Error < StandardError; end

  # the smallest queue that Dijkstra needs
  class Heap
    def initialize
      @items = []
    end

    def empty?
      @items.empty?
    end

    def push(key, value)
      @items << [key, value]
      index = @items.size - 1
      while index > 0
        parent = (index - 1) / 2
        break if (@items[parent][0] <=> key) <= 0
        @items[index], @items[parent] = @items[parent], @items[index]
        index = parent
      end
    end

    def pop
      top = @items[0]
      last = @items.pop
      unless @items.empty?
        @items[0] = last
        index = 0
        loop do
          left = 2 * index + 1
          break if left >= @items.size
          child = left
          right = left + 1
          child = right if right < @items.size && (@items[right][0] <=> @items[left][0]) < 0
          break if (@items[index][0] <=> @items[child][0]) <= 0
          @items[index], @items[child] = @items[child], @items[index]
          index = child
        end
      end
      top
    end
  end

  class Grid
    attr_reader :columns, :tracks

    STEP = { metal2: 12.0, metal3: 10.0 }
    CLIMB = { metal2: 14.0, metal3: 20.0 }
    VIA1 = 8.0
    VIA2 = 16.0
    STACK = 20.0
    # Metal2 and Metal3 pieces need 0.144 um2 (M2.d, M3.d): a run over three
    # columns, or a climb over one track
    SHORTEST_RUN = 2
    ROUNDS = 200

    def initialize(columns, tracks)
      @columns = columns
      @tracks = tracks
      @blocked = {}
    end

    # a node that no net may use
    def block(column, track, layer)
      @blocked[[column, track, layer]] = true
    end

    def route(pins, rounds: ROUNDS)
      nets = pins.group_by(&:net)
      check(nets)
      order = nets.keys.sort_by { |net| [-span(nets[net]), net] }
      @history = Hash.new(0.0)
      @usage = Hash.new { |hash, key| hash[key] = [] }
      @cuts = Hash.new { |hash, key| hash[key] = [] }
      routes = {}
      present = 0.5
      rounds.times do
        # each net is torn up and routed again against all the others
        order.each do |net|
          forget(routes[net]) if routes[net]
          found = route_net(net, nets[net], present)
          raise Error, "net #{net} cannot reach all of its pins" unless found
          routes[net] = found
          remember(found)
        end
        short = routes.values.flat_map { |found| widen(found) }
        conflicts = shared + crowded + short
        return routes.values if conflicts.empty?
        conflicts.each { |node| @history[node] += 1.0 }
        present = [present * 1.5, 1e6].min
      end
      raise Error, "nets still conflict after #{rounds} rounds: #{(shared + crowded).first(8).inspect}"
    end

    private

    def check(nets)
      seen = {}
      nets.each do |net, list|
        raise Error, "net #{net} has only one pin" if list.size < 2
        list.each do |pin|
          raise Error, "pin #{pin.name} of #{net} has no place for its Via1" if pin.candidates.empty?
          pin.candidates.each do |candidate|
            key = [candidate.column, candidate.track]
            raise Error, "pins #{seen[key]} and #{pin.name} share the node #{key.inspect}" if seen.key?(key)
            seen[key] = pin.name
          end
        end
      end
    end

    def remember(found)
      found.nodes.each { |node| @usage[node] << found.net }
      found.via1.each { |column, track| @cuts[[:via1, column, track]] << found.net }
      found.via2.each { |column, track| @cuts[[:via2, column, track]] << found.net }
    end

    def forget(found)
      found.nodes.each { |node| @usage[node].delete(found.net) }
      found.via1.each { |column, track| @cuts[[:via1, column, track]].delete(found.net) }
      found.via2.each { |column, track| @cuts[[:via2, column, track]].delete(found.net) }
    end

    def span(pins)
      columns = pins.flat_map { |pin| pin.candidates.map(&:column) }
      columns.max - columns.min
    end

    def inside?(column, track)
      @columns.cover?(column) && (0...@tracks).cover?(track)
    end

    def usable?(node)
      inside?(node[0], node[1]) && !@blocked.key?(node)
    end

    def others(net, node)
      column, track, layer = node
      [-1, 0, 1].sum { |side| @usage.fetch([column + side, track, layer], []).count { |other| other != net } }
    end

    # Magic reads vias through a closing of 0.21 um, which joins two cuts on
    # neighbouring tracks of one column into one contact; cuts of two nets
    # therefore never sit there
    def cut_neighbours(net, kind, column, track)
      [-1, 0, 1].sum do |step|
        @cuts.fetch([kind, column, track + step], []).count { |other| other != net }
      end
    end

    def cost(net, node, base, present)
      (base + 4.0 * @history[node]) * (1.0 + present * others(net, node))
    end

    def cut_cost(net, kind, node, present)
      base = kind == :via1 ? VIA1 : VIA2
      base * present * cut_neighbours(net, kind, node[0], node[1])
    end

    # nodes whose net meets another net on them or beside them along the track
    def shared
      @usage.keys.select do |node|
        mine = @usage[node].uniq
        next false if mine.empty?
        column, track, layer = node
        mine.size > 1 || [-1, 1].any? { |side| (@usage.fetch([column + side, track, layer], []) - mine).any? }
      end
    end

    # Metal2 nodes under cuts that another net's cut comes too close to
    def crowded
      @cuts.filter_map do |(kind, column, track), nets|
        next if nets.empty?
        [column, track, :metal2] if nets.uniq.size > 1 || nets.uniq.any? { |net| cut_neighbours(net, kind, column, track).positive? }
      end
    end

    def moves(node)
      column, track, layer = node
      found = [[[column - 1, track, layer], STEP[layer]], [[column + 1, track, layer], STEP[layer]]]
      found << [[column, track - 1, layer], CLIMB[layer]] << [[column, track + 1, layer], CLIMB[layer]]
      found << [[column, track, layer == :metal2 ? :metal3 : :metal2], VIA2]
      found.select { |next_node, _| usable?(next_node) }
    end

    # a Steiner tree grown from the first pin, one cheapest path at a time
    def route_net(net, pins, present)
      landing = {}
      pins.each_with_index do |pin, index|
        pin.candidates.each do |candidate|
          node = [candidate.column, candidate.track, :metal2]
          landing[node] = [index, candidate] if usable?(node)
        end
      end
      starts = landing.select { |_, (index, _)| index.zero? }
      return nil if starts.empty?

      tree = {}
      edges = []
      via1 = {}
      landings = []
      connected = { 0 => true }
      sources = starts.keys.map { |node| [node, cost(net, node, VIA1, present) + cut_cost(net, :via1, node, present)] }
      while connected.size < pins.size
        path = cheapest(net, sources, landing, connected, via1, present)
        return nil unless path
        if tree.empty?
          via1[path.first] = true
          landings << landing[path.first][1]
        end
        path.each { |node| tree[node] = true }
        path.each_cons(2) { |a, b| edges << [a, b] }
        index, candidate = landing[path.last]
        via1[path.last] = true
        landings << candidate
        connected[index] = true
        sources = tree.keys.map { |node| [node, 0.0] }
      end
      via2 = edges.select { |a, b| a[0, 2] == b[0, 2] }.map { |a, _| a[0, 2] }.uniq
      Route.new(net, tree.keys, edges, via1.keys.map { |node| node[0, 2] }, via2, landings)
    end

    # Dijkstra to the cheapest landing of a pin not yet reached, counting
    # the cut that the landing adds
    def cheapest(net, sources, landing, connected, via1, present)
      best = {}
      back = {}
      heap = Heap.new
      sources.each do |node, start|
        next if best.key?(node) && best[node] <= start
        best[node] = start
        back[node] = nil
        heap.push([start, 0, node], node)
      end
      until heap.empty?
        (value, goal, _), node = heap.pop
        if goal == 1
          path = [node]
          path.unshift(back[path.first]) while back[path.first]
          return path
        end
        next if value > best[node]
        hit = landing[node]
        if hit && !connected[hit[0]]
          heap.push([value + cut_cost(net, :via1, node, present), 1, node], node)
        end
        moves(node).each do |next_node, base|
          total = value + cost(net, next_node, base, present)
          if next_node[2] != node[2]
            key = [node[0], node[1], :metal2]
            total += cut_cost(net, :via2, key, present)
            open = landing[key]
            total += stacking(net, key, present) if via1[key] || (open && !connected[open[0]])
          end
          next if best.key?(next_node) && best[next_node] <= total
          best[next_node] = total
          back[next_node] = node
          heap.push([total, 0, next_node], next_node)
        end
      end
      nil
    end

    # a Via2 on a Via1 leaves a Metal2 pad that must grow along its track
    def stacking(net, key, present)
      column, track, = key
      crowded = [-2, -1, 1, 2].count { |side| others(net, [column + side, track, :metal2]).positive? }
      STACK + STACK * present * crowded
    end

    # grows each Metal2 or Metal3 piece that is too short, along its track
    # or, on Metal2, by one track up or down, into the nodes that other nets
    # use least, so that a clash is negotiated like any other; returns the
    # nodes of pieces that have no room to grow at all
    def widen(found)
      failed = []
      pieces(found).each do |layer, nodes|
        next if long_enough?(nodes)
        options = growths(layer, nodes).select { |added| added.all? { |node, _| usable?(node) } }
        if options.empty?
          failed += nodes
          next
        end
        choice = options.min_by { |added| added.sum { |node, _| others(found.net, node) + @history[node] } }
        choice.each do |node, from|
          found.nodes << node
          found.edges << [from, node]
          @usage[node] << found.net
        end
      end
      failed
    end

    # ways to make a short piece long enough: [[new node, node it joins]]
    def growths(layer, nodes)
      track = nodes.first[1]
      low, high = nodes.map(&:first).minmax
      missing = SHORTEST_RUN - (high - low)
      options = (0..missing).map do |left|
        right = missing - left
        (1..left).map { |step| [[low - step, track, layer], [low - step + 1, track, layer]] } +
          (1..right).map { |step| [[high + step, track, layer], [high + step - 1, track, layer]] }
      end
      if layer == :metal2
        nodes.each { |node| [-1, 1].each { |side| options << [[[node[0], track + side, layer], node]] } }
      end
      options
    end

    # connected runs of one layer, as [layer, nodes]
    def pieces(found)
      links = Hash.new { |hash, key| hash[key] = [] }
      found.edges.each do |a, b|
        next unless a[2] == b[2]
        links[a] << b
        links[b] << a
      end
      seen = {}
      found.nodes.filter_map do |node|
        next if seen[node]
        group = []
        stack = [node]
        until stack.empty?
          current = stack.pop
          next if seen[current]
          seen[current] = true
          group << current
          stack.concat(links[current])
        end
        [node[2], group]
      end
    end

    def long_enough?(nodes)
      return true if nodes.map { |node| node[1] }.uniq.size > 1
      low, high = nodes.map(&:first).minmax
      high - low >= SHORTEST_RUN
    end
  end
end
