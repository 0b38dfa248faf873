* SEARCH OVER SUCCESSIVE WORDS
* Included after the deck's own control section, which sets the trials (phase, hasref and
* hascode), their jobs (jtrial, jkind, jmode, jcn, jcp, jpair, jcount and jlevel) and the
* limits read below. A job's kind is 1 for a threshold, 2 and 3 for the instant of a rising
* and a falling step, and 4 for jcount decisions at +jlevel and -jlevel in turn. A job of
* trial 99 goes to the first trial that is free. compose takes a negative number in its list
* as a subtraction, so no list may hold one.
.control
option numdgt=12
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
let word = 3.2e-9
let read = 1.3e-9
let ntrials = length(phase)
let njobs = length(jtrial)
let failures = 0
let rail = supply

* STATE OF EACH TRIAL
* stage 0 takes the next job, 1 is a settling word, 2 searches and 3 is done.
let stage = vector(ntrials)*0
let job = vector(ntrials)*0 - 1
let kind = vector(ntrials)*0
let mode = vector(ntrials)*0 - 1
let code_n = vector(ntrials)*0 - 1
let code_p = vector(ntrials)*0 - 1
let x = vector(ntrials)*0
let low = vector(ntrials)*0
let high = vector(ntrials)*0
let below = vector(ntrials)*0
let above = vector(ntrials)*0
let stride = vector(ntrials)*0
let sense = vector(ntrials)*0
let count = vector(ntrials)*0
let resolution = vector(ntrials)*0
let threshold = vector(ntrials)*0
let instant = vector(ntrials)*0 + tguess
* every trim threshold found so far, by pair and code, shared by the trials
let found = vector(128)*0
let known = vector(128)*0
let first = vector(ntrials)*0
let assigned = vector(njobs)*0
let order = vector(ntrials)
* a job that has not converged in this many words is left, and its bracket fails later
let most = 40

let w = -1
let busy = 1
let last_read = 0
while busy gt 0
  let m = 0
  while m lt ntrials
    let k = order[m]
    if w lt 0
      let k = m
    end
    set k = "$&k"
    let at = first[$k] + w*word + read
    let next_edge = first[$k] + (w + 1)*word

    * DECISION
    if w ge 0 and stage[$k] lt 3
      let last = length(time) - 1
      if time[last] lt at
        delete all
        stop when time > $&at
        resume
        let last = length(time) - 1
        * the stop time goes through a six-digit string
        if time[last] lt at - 1e-12
          let failures = failures + 1
          let reached = time[last]
          echo "search: the transient stopped at $&reached short of $&at"
        end
      end
      let last_read = at
      let decided = 0
      if v(q$k)[last] gt v(qb$k)[last]
        let decided = 1
      end
      if stage[$k] eq 1
        let stage[$k] = 2
      else
        let count[$k] = count[$k] + 1
        if kind[$k] eq 4
          let x[$k] = -x[$k]
          if count[$k] ge jcount[job[$k]]
            let stage[$k] = 0
          end
        else
          * gallop outward from the guess until the decision turns, then bisect
          if decided eq sense[$k]
            let high[$k] = x[$k]
            let above[$k] = 1
          else
            let low[$k] = x[$k]
            let below[$k] = 1
          end
          if above[$k] eq 1 and below[$k] eq 1
            let x[$k] = (low[$k] + high[$k])/2
            if high[$k] - low[$k] le resolution[$k]
              let stage[$k] = 0
              if kind[$k] eq 1
                let threshold[$k] = x[$k]
                let pair = jpair[job[$k]]
                if pair lt 2
                  let code = code_n[$k]*(1 - pair) + code_p[$k]*pair
                  let found[64*pair + code] = x[$k]
                  let known[64*pair + code] = 1
                end
              else
                let instant[$k] = x[$k]
              end
            end
          else
            if decided eq sense[$k]
              let x[$k] = x[$k] - stride[$k]
            else
              let x[$k] = x[$k] + stride[$k]
            end
            let stride[$k] = 2*stride[$k]
          end
          if count[$k] ge most and stage[$k] eq 2
            let left = job[$k]
            echo "search: trial $k left job $&left after $&most words"
            let stage[$k] = 0
          end
        end
      end
    end

    * NEXT JOB
    * the trial's own next job, or the next one that any trial may take
    if stage[$k] eq 0
      let j = 0
      while j lt njobs
        if assigned[j] eq 0 and (jtrial[j] eq $k or jtrial[j] eq 99)
          break
        end
        let j = j + 1
      end
      if j ge njobs
        let stage[$k] = 3
        let level = mode[$k]
        alter @vpad{$k}[pulse] = [ $&level $&level 0 1e-12 1e-12 1e-9 1e-7 ]
      else
        let job[$k] = j
        let assigned[j] = 1
        let kind[$k] = jkind[j]
        let stage[$k] = 2
        if w ge 0 and (jmode[j] ne mode[$k] or jcn[j] ne code_n[$k] or jcp[j] ne code_p[$k])
          let stage[$k] = 1
        end
        let mode[$k] = jmode[j]
        let code_n[$k] = jcn[j]
        let code_p[$k] = jcp[j]
        if hasref[$k] eq 1
          let level = mode[$k]
          alter vref$k dc = $&level
        end
        if hascode[$k] eq 1
          let level = code_n[$k]
          alter vcn$k dc = $&level
          let level = code_p[$k]
          alter vcp$k dc = $&level
        end
        let count[$k] = 0
        let below[$k] = 0
        let above[$k] = 0
        if kind[$k] eq 1
          let sense[$k] = 1
          let stride[$k] = lstep
          let resolution[$k] = lres
          let x[$k] = 0
          let pair = jpair[j]
          if pair lt 2
            * guess from the nearest codes found on either side, or the nearest two on one side
            let code = code_n[$k]*(1 - pair) + code_p[$k]*pair
            let under = -1
            let under2 = -1
            let over = -1
            let over2 = -1
            let c = code - 1
            while c ge 0
              if known[64*pair + c] eq 1
                if under lt 0
                  let under = c
                else
                  if under2 lt 0
                    let under2 = c
                  end
                end
              end
              let c = c - 1
            end
            let c = code + 1
            while c lt 64
              if known[64*pair + c] eq 1
                if over lt 0
                  let over = c
                else
                  if over2 lt 0
                    let over2 = c
                  end
                end
              end
              let c = c + 1
            end
            let x[$k] = (code - 32)*lsb
            let stride[$k] = 4*lstep
            let between = 0
            if under ge 0 and over ge 0
              let between = 1
            end
            if under ge 0 and over lt 0
              let over = under2
            end
            if over ge 0 and under lt 0
              let under = over2
            end
            if under ge 0 and over ge 0
              let x[$k] = found[64*pair + under] + (code - under)*(found[64*pair + over] - found[64*pair + under])/(over - under)
              let stride[$k] = lstep/(1 + 3*between)
            else
              if under ge 0
                let x[$k] = found[64*pair + under] + (code - under)*lsb
                let stride[$k] = 2*lstep
              end
              if over ge 0
                let x[$k] = found[64*pair + over] + (code - over)*lsb
                let stride[$k] = 2*lstep
              end
            end
          end
        end
        if kind[$k] eq 2 or kind[$k] eq 3
          let sense[$k] = kind[$k] - 2
          let stride[$k] = tstep
          let resolution[$k] = tres
          let x[$k] = instant[$k]
        end
        if kind[$k] eq 4
          let x[$k] = jlevel[j]
        end
      end
    end

    * STIMULUS FOR THE NEXT WORD
    * A step is centred on the trial's last threshold and crosses it at the next edge plus x.
    if stage[$k] lt 3
      let level = mode[$k] + x[$k]
      if kind[$k] eq 2 or kind[$k] eq 3
        let level = mode[$k] + threshold[$k] + amplitude*(2*kind[$k] - 5)
      end
      if (kind[$k] eq 2 or kind[$k] eq 3) and stage[$k] eq 2
        let finish = 2*(mode[$k] + threshold[$k]) - level
        let delay = next_edge + x[$k] - edge/2
        alter @vpad{$k}[pulse] = [ $&level $&finish $&delay $&edge $&edge 1.4e-9 1e-7 ]
      else
        alter @vpad{$k}[pulse] = [ $&level $&level 0 1e-12 1e-12 1e-9 1e-7 ]
      end
    end
    let m = m + 1
  end

  * FIRST EDGES
  * Decisions start at each trial's third clock edge after the operating point.
  if w lt 0
    stop when time > 7.2e-9
    tran 5p $&limit 0 $&largest
    let half = rail/2
    let m = 0
    while m lt ntrials
      set k = "$&m"
      let p = phase[$k]
      set p = "$&p"
      let second = -1
      meas tran second when v(ck$p)=$&half rise=2
      if second le 0 or second ge 7.2e-9
        let failures = failures + 1
        echo "search: trial $k has no second clock edge before 7.2 ns"
        let second = 4e-9
      end
      let first[$k] = second + word
      let m = m + 1
    end

    * reading order within a word
    let taken = vector(ntrials)*0
    let m = 0
    while m lt ntrials
      let best = -1
      let n = 0
      while n lt ntrials
        if taken[n] eq 0
          if best lt 0
            let best = n
          else
            if first[n] lt first[best]
              let best = n
            end
          end
        end
        let n = n + 1
      end
      let order[m] = best
      let taken[best] = 1
      let m = m + 1
    end
  end

  let busy = 0
  let m = 0
  while m lt ntrials
    if stage[m] lt 3
      let busy = 1
    end
    let m = m + 1
  end
  let w = w + 1
  if busy gt 0 and first[order[ntrials - 1]] + w*word + read + 0.3e-9 gt limit
    let failures = failures + 1
    echo "search: the jobs need more than the transient's $&limit s"
    let busy = 0
  end
end

* LAST DECISION RESOLVED
let at = last_read + 0.3e-9
delete all
stop when time > $&at
resume
let last = length(time) - 1
if time[last] lt at - 1e-12
  let failures = failures + 1
  echo "search: the transient stopped short of the last decision"
end

* WAVEFORMS
* A run with a failure writes no data, so the post-processor fails it.
set vectors = ""
let clocked = vector(8)*0
let m = 0
while m lt ntrials
  set k = "$&m"
  let p = phase[$k]
  set p = "$&p"
  if clocked[p] eq 0
    set vectors = "$vectors v(ck$p)"
    let clocked[p] = 1
  end
  set vectors = "$vectors v(q$k) v(qb$k) v(pad_s$k) v(ref_s$k)"
  if hascode[$k] eq 1
    set vectors = "$vectors v(cn$k) v(cp$k)"
  end
  let m = m + 1
end
if failures eq 0
  wrdata $output $vectors
else
  echo "search: $&failures failures in the run"
end
.endc
